v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and tails} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit diode for the 10 uA reference} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MTA L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=tail_a}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=vss}
T {2 units, 20 uA tail of the bank-A preamplifier} 280 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MTB L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=tail_b}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=vss}
T {as MTA for bank B; both preamplifiers always run, so neither recovers from a bank flip} 620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPBK L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=bank_n}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=bank}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=vdd}
T {local inverter for the latch pair select} 960 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MNBK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=bank_n}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=bank}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=vss}
T {local inverter for the latch pair select} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPRA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=rst_a}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=rst_a_n}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
T {local inverter for the output short} 1640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MNRA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l25 lab=rst_a}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l27 lab=rst_a_n}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l28 lab=vss}
T {local inverter for the output short} 1980 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=MPRB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l30 lab=rst_b}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l31 lab=rst_b_n}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l32 lab=vdd}
T {local inverter for the output short} 2320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l33 lab=rst_b}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l35 lab=rst_b_n}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l36 lab=vss}
T {local inverter for the output short} 2660 45 0 0 0.15 0.15 {}
T {preamplifiers, one per bank} -60 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MIA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l37 lab=pin_a}
C {devices/lab_pin.sym} 20 290 0 1 {name=l38 lab=tail_a}
C {devices/lab_pin.sym} -20 260 0 0 {name=l39 lab=in_a}
C {devices/lab_pin.sym} 20 260 0 1 {name=l40 lab=vss}
T {LVT for headroom at 0.75 V; small gate, little charge on the held cap} -60 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=MRA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=l41 lab=pref_a}
C {devices/lab_pin.sym} 360 290 0 1 {name=l42 lab=tail_a}
C {devices/lab_pin.sym} 320 260 0 0 {name=l43 lab=vthr}
C {devices/lab_pin.sym} 360 260 0 1 {name=l44 lab=vss}
T {matched to MIA, own instance for its own mismatch draw} 280 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=MIB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l45 lab=pin_b}
C {devices/lab_pin.sym} 700 290 0 1 {name=l46 lab=tail_b}
C {devices/lab_pin.sym} 660 260 0 0 {name=l47 lab=in_b}
C {devices/lab_pin.sym} 700 260 0 1 {name=l48 lab=vss}
T {as MIA} 620 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=MRB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l49 lab=pref_b}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l50 lab=tail_b}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l51 lab=vthr}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l52 lab=vss}
T {as MRA} 960 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MLIA L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l54 lab=pin_a}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l55 lab=pin_a}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l56 lab=vdd}
T {long LVT diode: low gm raises the preamp gain and shrinks the load mismatch seen at the input} 1300 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 260 0 0 {name=MLRA L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l58 lab=pref_a}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l59 lab=pref_a}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l60 lab=vdd}
T {as MLIA} 1640 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 260 0 0 {name=MLIB L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 230 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2060 290 0 1 {name=l62 lab=pin_b}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l63 lab=pin_b}
C {devices/lab_pin.sym} 2060 260 0 1 {name=l64 lab=vdd}
T {as MLIA} 1980 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 260 0 0 {name=MLRB L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2400 290 0 1 {name=l66 lab=pref_b}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l67 lab=pref_b}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l68 lab=vdd}
T {as MLIA} 2320 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 260 0 0 {name=MENA L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 230 0 1 {name=l69 lab=pref_a}
C {devices/lab_pin.sym} 2740 290 0 1 {name=l70 lab=pin_a}
C {devices/lab_pin.sym} 2700 260 0 0 {name=l71 lab=bank_n}
C {devices/lab_pin.sym} 2740 260 0 1 {name=l72 lab=vss}
T {output short while bank A integrates, so its idle latch pair takes equal charge from both latch sides; W = 6 leaves the idle outputs 9 to 22 mV apart at the strobe against about 0.4 V unshorted} 2660 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 260 0 0 {name=MEPA L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 230 0 1 {name=l73 lab=pin_a}
C {devices/lab_pin.sym} 3080 290 0 1 {name=l74 lab=pref_a}
C {devices/lab_pin.sym} 3040 260 0 0 {name=l75 lab=bank}
C {devices/lab_pin.sym} 3080 260 0 1 {name=l76 lab=vdd}
T {PMOS half of the short: the outputs sit near 0.7 V at ss_cold and 1.2 V at ff_hot, beyond either device alone} 3000 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 260 0 0 {name=MRNA L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l77 lab=pref_a}
C {devices/lab_pin.sym} 3420 290 0 1 {name=l78 lab=pin_a}
C {devices/lab_pin.sym} 3380 260 0 0 {name=l79 lab=rst_a}
C {devices/lab_pin.sym} 3420 260 0 1 {name=l80 lab=vss}
T {short also while bank A is reset, so it is complete before the next strobe} 3340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 260 0 0 {name=MRPA L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3760 230 0 1 {name=l81 lab=pin_a}
C {devices/lab_pin.sym} 3760 290 0 1 {name=l82 lab=pref_a}
C {devices/lab_pin.sym} 3720 260 0 0 {name=l83 lab=rst_a_n}
C {devices/lab_pin.sym} 3760 260 0 1 {name=l84 lab=vdd}
T {PMOS half} 3680 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 260 0 0 {name=MENB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4100 230 0 1 {name=l85 lab=pref_b}
C {devices/lab_pin.sym} 4100 290 0 1 {name=l86 lab=pin_b}
C {devices/lab_pin.sym} 4060 260 0 0 {name=l87 lab=bank}
C {devices/lab_pin.sym} 4100 260 0 1 {name=l88 lab=vss}
T {as MENA for bank B} 4020 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 260 0 0 {name=MEPB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4440 230 0 1 {name=l89 lab=pin_b}
C {devices/lab_pin.sym} 4440 290 0 1 {name=l90 lab=pref_b}
C {devices/lab_pin.sym} 4400 260 0 0 {name=l91 lab=bank_n}
C {devices/lab_pin.sym} 4440 260 0 1 {name=l92 lab=vdd}
T {as MEPA} 4360 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 260 0 0 {name=MRNB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 230 0 1 {name=l93 lab=pref_b}
C {devices/lab_pin.sym} 4780 290 0 1 {name=l94 lab=pin_b}
C {devices/lab_pin.sym} 4740 260 0 0 {name=l95 lab=rst_b}
C {devices/lab_pin.sym} 4780 260 0 1 {name=l96 lab=vss}
T {as MRNA} 4700 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 260 0 0 {name=MRPB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 230 0 1 {name=l97 lab=pin_b}
C {devices/lab_pin.sym} 5120 290 0 1 {name=l98 lab=pref_b}
C {devices/lab_pin.sym} 5080 260 0 0 {name=l99 lab=rst_b_n}
C {devices/lab_pin.sym} 5120 260 0 1 {name=l100 lab=vdd}
T {as MRPA} 5040 305 0 0 0.15 0.15 {}
T {latch, reset while strobe is low} -60 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MC L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l101 lab=cs}
C {devices/lab_pin.sym} 20 550 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l103 lab=strobe}
C {devices/lab_pin.sym} 20 520 0 1 {name=l104 lab=vss}
T {clocked tail, strong for fast regeneration} -60 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MSA L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l105 lab=csa}
C {devices/lab_pin.sym} 360 550 0 1 {name=l106 lab=cs}
C {devices/lab_pin.sym} 320 520 0 0 {name=l107 lab=bank}
C {devices/lab_pin.sym} 360 520 0 1 {name=l108 lab=vss}
T {latch pair select, set long before the strobe; wide for a small drop in the tail} 280 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=MSB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 490 0 1 {name=l109 lab=csb}
C {devices/lab_pin.sym} 700 550 0 1 {name=l110 lab=cs}
C {devices/lab_pin.sym} 660 520 0 0 {name=l111 lab=bank_n}
C {devices/lab_pin.sym} 700 520 0 1 {name=l112 lab=vss}
T {as MSA} 620 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 520 0 0 {name=ML1A L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l113 lab=di}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l114 lab=csa}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l115 lab=pin_a}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l116 lab=vss}
T {LVT latch input: the preamp sits near 0.75 V at ss, 1.62 V, 0 C; own instance, area for matching} 960 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 520 0 0 {name=ML2A L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l117 lab=dr}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l118 lab=csa}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l119 lab=pref_a}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l120 lab=vss}
T {as ML1A} 1300 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 520 0 0 {name=ML1B L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l121 lab=di}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l122 lab=csb}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l123 lab=pin_b}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l124 lab=vss}
T {as ML1A} 1640 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 520 0 0 {name=ML2B L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 490 0 1 {name=l125 lab=dr}
C {devices/lab_pin.sym} 2060 550 0 1 {name=l126 lab=csb}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l127 lab=pref_b}
C {devices/lab_pin.sym} 2060 520 0 1 {name=l128 lab=vss}
T {as ML1A} 1980 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 520 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 490 0 1 {name=l129 lab=qi}
C {devices/lab_pin.sym} 2400 550 0 1 {name=l130 lab=di}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l131 lab=qr}
C {devices/lab_pin.sym} 2400 520 0 1 {name=l132 lab=vss}
T {cross-coupled pair} 2320 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 520 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 490 0 1 {name=l133 lab=qr}
C {devices/lab_pin.sym} 2740 550 0 1 {name=l134 lab=dr}
C {devices/lab_pin.sym} 2700 520 0 0 {name=l135 lab=qi}
C {devices/lab_pin.sym} 2740 520 0 1 {name=l136 lab=vss}
T {cross-coupled pair} 2660 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 520 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 490 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 3080 550 0 1 {name=l138 lab=qi}
C {devices/lab_pin.sym} 3040 520 0 0 {name=l139 lab=qr}
C {devices/lab_pin.sym} 3080 520 0 1 {name=l140 lab=vdd}
T {cross-coupled pair, holds the decision while strobe is high} 3000 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l142 lab=qr}
C {devices/lab_pin.sym} -20 780 0 0 {name=l143 lab=qi}
C {devices/lab_pin.sym} 20 780 0 1 {name=l144 lab=vdd}
T {cross-coupled pair, holds the decision while strobe is high} -60 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 750 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 360 810 0 1 {name=l146 lab=qi}
C {devices/lab_pin.sym} 320 780 0 0 {name=l147 lab=strobe}
C {devices/lab_pin.sym} 360 780 0 1 {name=l148 lab=vdd}
T {reset to vdd} 280 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 700 810 0 1 {name=l150 lab=qr}
C {devices/lab_pin.sym} 660 780 0 0 {name=l151 lab=strobe}
C {devices/lab_pin.sym} 700 780 0 1 {name=l152 lab=vdd}
T {reset to vdd} 620 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 780 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l154 lab=di}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l155 lab=strobe}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l156 lab=vdd}
T {resets the inner nodes so no charge is left from the last decision} 960 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 780 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l158 lab=dr}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l159 lab=strobe}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l160 lab=vdd}
T {resets the inner nodes so no charge is left from the last decision} 1300 825 0 0 0.15 0.15 {}
T {output to full CMOS} -60 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPOI L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l162 lab=out}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l163 lab=qi}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l164 lab=vdd}
T {out high when the held input is below vthr, drives the mux decode} -60 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MNOI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l165 lab=out}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l167 lab=qi}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l168 lab=vss}
T {out high when the held input is below vthr, drives the mux decode} 280 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1040 0 0 {name=MPOR L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l170 lab=outb}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l171 lab=qr}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l172 lab=vdd}
T {dummy, balances the latch load} 620 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=MNOR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l173 lab=outb}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l175 lab=qr}
C {devices/lab_pin.sym} 1040 1040 0 1 {name=l176 lab=vss}
T {dummy, balances the latch load} 960 1085 0 0 0.15 0.15 {}
C {devices/capa.sym} 1360 1040 0 0 {name=Cwo value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l177 lab=out}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l178 lab=vss}
T {estimated wire load of the line to the mux} 1300 1085 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=in_a}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=in_b}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vthr}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=bank}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=rst_a_n}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=rst_b_n}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=strobe}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=nbias}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vss}
T {preamp bleeders} -60 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MBLIA L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l179 lab=pin_a}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l181 lab=nbias}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l182 lab=vss}
T {1 uA keeps each load node from being pumped above vdd by the latch reset while its pair is starved} -60 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1300 0 0 {name=MBLRA L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l183 lab=pref_a}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l185 lab=nbias}
C {devices/lab_pin.sym} 360 1300 0 1 {name=l186 lab=vss}
T {same bleeder on every load node, so the offset is untouched} 280 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=MBLIB L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l187 lab=pin_b}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l189 lab=nbias}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l190 lab=vss}
T {as MBLRA} 620 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1300 0 0 {name=MBLRB L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l191 lab=pref_b}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l193 lab=nbias}
C {devices/lab_pin.sym} 1040 1300 0 1 {name=l194 lab=vss}
T {as MBLRA} 960 1345 0 0 0.15 0.15 {}
