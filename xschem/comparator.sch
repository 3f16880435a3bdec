v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and steered tail} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit diode for the 10 uA reference} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MT L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=vss}
T {2 units, 20 uA preamp tail} 280 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPBK L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l9 lab=bank_n}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=bank}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=vdd}
T {local inverter for the tail steering} 620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNBK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=bank_n}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=bank}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=vss}
T {local inverter for the tail steering} 960 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MSA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=sa}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=bank}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=vss}
T {wide switch, under 20 mV drop at 40 uA} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MSB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=bank_n}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
T {wide switch, under 20 mV drop at 40 uA} 1640 45 0 0 0.15 0.15 {}
T {preamplifier, one pair per bank} -60 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MIA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=pin}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=sa}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=in_a}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {LVT for headroom at 0.75 V, small gate keeps the bank-step charge under 2 fC} -60 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=MRA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l29 lab=pref}
C {devices/lab_pin.sym} 360 290 0 1 {name=l30 lab=sa}
C {devices/lab_pin.sym} 320 260 0 0 {name=l31 lab=vthr}
C {devices/lab_pin.sym} 360 260 0 1 {name=l32 lab=vss}
T {matched to MIA, own instance for its own mismatch draw} 280 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=MIB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l33 lab=pin}
C {devices/lab_pin.sym} 700 290 0 1 {name=l34 lab=sb}
C {devices/lab_pin.sym} 660 260 0 0 {name=l35 lab=in_b}
C {devices/lab_pin.sym} 700 260 0 1 {name=l36 lab=vss}
T {as MIA} 620 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=MRB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l37 lab=pref}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l38 lab=sb}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l39 lab=vthr}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l40 lab=vss}
T {as MRA} 960 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MLI L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l41 lab=pin}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l43 lab=pin}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l44 lab=vdd}
T {long LVT diode: low gm raises the preamp gain and shrinks the load mismatch seen at the input} 1300 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 260 0 0 {name=MLR L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l45 lab=pref}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l47 lab=pref}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l48 lab=vdd}
T {long LVT diode: low gm raises the preamp gain and shrinks the load mismatch seen at the input} 1640 305 0 0 0.15 0.15 {}
T {latch, reset while strobe is low} -60 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 lab=cs}
C {devices/lab_pin.sym} 20 550 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 lab=strobe}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {clocked tail, strong for fast regeneration} -60 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 520 0 0 {name=ML1 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l53 lab=di}
C {devices/lab_pin.sym} 360 550 0 1 {name=l54 lab=cs}
C {devices/lab_pin.sym} 320 520 0 0 {name=l55 lab=pin}
C {devices/lab_pin.sym} 360 520 0 1 {name=l56 lab=vss}
T {LVT latch input: the preamp sits near 0.75 V at ss, 1.62 V, 0 C; own instance, area for matching} 280 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 520 0 0 {name=ML2 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 490 0 1 {name=l57 lab=dr}
C {devices/lab_pin.sym} 700 550 0 1 {name=l58 lab=cs}
C {devices/lab_pin.sym} 660 520 0 0 {name=l59 lab=pref}
C {devices/lab_pin.sym} 700 520 0 1 {name=l60 lab=vss}
T {as ML1} 620 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 520 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l61 lab=qi}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l62 lab=di}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l63 lab=qr}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l64 lab=vss}
T {cross-coupled pair} 960 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l65 lab=qr}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l66 lab=dr}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l67 lab=qi}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l68 lab=vss}
T {cross-coupled pair} 1300 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l69 lab=qi}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l71 lab=qr}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l72 lab=vdd}
T {cross-coupled pair, holds the decision while strobe is high} 1640 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l73 lab=qr}
C {devices/lab_pin.sym} 20 750 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l75 lab=qi}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
T {cross-coupled pair, holds the decision while strobe is high} -60 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 1 {name=l77 lab=qi}
C {devices/lab_pin.sym} 360 750 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l79 lab=strobe}
C {devices/lab_pin.sym} 360 780 0 1 {name=l80 lab=vdd}
T {reset to vdd} 280 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l81 lab=qr}
C {devices/lab_pin.sym} 700 750 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 660 780 0 0 {name=l83 lab=strobe}
C {devices/lab_pin.sym} 700 780 0 1 {name=l84 lab=vdd}
T {reset to vdd} 620 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 780 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l85 lab=di}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l87 lab=strobe}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l88 lab=vdd}
T {resets the inner nodes so no charge is left from the last decision} 960 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 780 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l89 lab=dr}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l91 lab=strobe}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l92 lab=vdd}
T {resets the inner nodes so no charge is left from the last decision} 1300 825 0 0 0.15 0.15 {}
T {output to full CMOS} -60 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPOI L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l95 lab=qi}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l96 lab=vdd}
T {out high when the held input is below vthr, drives the mux decode} -60 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MNOI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l97 lab=out}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l99 lab=qi}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l100 lab=vss}
T {out high when the held input is below vthr, drives the mux decode} 280 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1040 0 0 {name=MPOR L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l101 lab=outb}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l103 lab=qr}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l104 lab=vdd}
T {dummy, balances the latch load} 620 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=MNOR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l105 lab=outb}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l107 lab=qr}
C {devices/lab_pin.sym} 1040 1040 0 1 {name=l108 lab=vss}
T {dummy, balances the latch load} 960 1085 0 0 0.15 0.15 {}
C {devices/capa.sym} 1360 1040 0 0 {name=Cwo value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l110 lab=vss}
T {estimated wire load of the line to the mux} 1300 1085 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=in_a}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=in_b}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vthr}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=bank}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=strobe}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vss}
T {preamp bleeders} 0 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MBLI L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2490 0 1 {name=lMBLIt lab=pin}
C {devices/lab_pin.sym} -20 2520 0 0 {name=lMBLIg lab=nbias}
C {devices/lab_pin.sym} 20 2550 0 1 {name=lMBLIo lab=vss}
C {devices/lab_pin.sym} 20 2520 0 1 {name=lMBLIb lab=vss}
T {1 uA keeps pin from being pumped above vdd by the latch reset while the idle bank starves the pair} -60 2565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2520 0 0 {name=MBLR L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2490 0 1 {name=lMBLRt lab=pref}
C {devices/lab_pin.sym} 280 2520 0 0 {name=lMBLRg lab=nbias}
C {devices/lab_pin.sym} 320 2550 0 1 {name=lMBLRo lab=vss}
C {devices/lab_pin.sym} 320 2520 0 1 {name=lMBLRb lab=vss}
T {same bleeder on pref, so the offset is untouched} 240 2565 0 0 0.2 0.2 {}
