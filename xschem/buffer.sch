v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -60 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=0.5 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit diode for the 10 uA reference, 6 um wide so the tail can have a low Vdsat} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MB1 L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 lab=vss}
T {4 units: 40 uA into the PMOS diode} 280 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MB2 L=0.35 W=12.0 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12 lab=vdd}
T {1/10 of the fold sources, 40 uA} 620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MB3 L=0.5 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=vbpc}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 lab=vss}
T {one unit, 10 uA for the PMOS cascode bias} 960 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MB4 L=0.4 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=vbpc}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=vdd}
T {1.6/0.4 diode sets the cascode line so both fold devices stay saturated with 1.2 V out at 1.62 V} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MB5 L=0.35 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l21 lab=vbnc}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
T {1/40 of a fold source, 10 uA} 1640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB6 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=vbnc}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {weak diode keeps the mirror out of triode} -60 305 0 0 0.15 0.15 {}
T {input pair and tail} -60 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MT L=0.5 W=180 nf=30 mult=1 ad=26.1 as=27.84 pd=188.7 ps=201.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 20 550 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 20 520 0 1 {name=l32 lab=vss}
T {30 units, 300 uA tail: Vdsat near 0.13 V keeps it saturated with a 0.75 V input at ss_cold} -60 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 520 0 0 {name=M1 L=0.25 W=36 nf=6 mult=1 ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l33 lab=f1}
C {devices/lab_pin.sym} 360 550 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 320 520 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 360 520 0 1 {name=l36 lab=vss}
T {LVT pair near weak inversion, 36 um so the tail keeps its Vdsat with a 0.75 V input at ss_cold} 280 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 520 0 0 {name=M2 L=0.25 W=36 nf=6 mult=1 ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 490 0 1 {name=l37 lab=f2}
C {devices/lab_pin.sym} 700 550 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 660 520 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 700 520 0 1 {name=l40 lab=vss}
T {feedback side, same as M1} 620 565 0 0 0.15 0.15 {}
T {folded cascode} -60 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP1 L=0.35 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l41 lab=f1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l44 lab=vdd}
T {400 uA source, wide for low Vdsat at 1.62 V} -60 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=MP2 L=0.35 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 1 {name=l45 lab=f2}
C {devices/lab_pin.sym} 360 750 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 360 780 0 1 {name=l48 lab=vdd}
T {400 uA source, wide for low Vdsat at 1.62 V} 280 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=MP3 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l49 lab=x}
C {devices/lab_pin.sym} 700 750 0 1 {name=l50 lab=f1}
C {devices/lab_pin.sym} 660 780 0 0 {name=l51 lab=vbpc}
C {devices/lab_pin.sym} 700 780 0 1 {name=l52 lab=vdd}
T {cascode 80 um wide: at 1.2 V out and 1.62 V supply it needs a low Vdsat} 620 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 780 0 0 {name=MP4 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l54 lab=f2}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l55 lab=vbpc}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l56 lab=vdd}
T {same as MP3} 960 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MN3 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l58 lab=y1}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l59 lab=vbnc}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l60 lab=vss}
T {short cascode, mirror input side} 1300 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MN4 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l62 lab=y2}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l63 lab=vbnc}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l64 lab=vss}
T {short cascode, output side} 1640 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN1 L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=y1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=vss}
T {mirror, L 0.5 for output resistance} -60 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MN2 L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l69 lab=y2}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l71 lab=x}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l72 lab=vss}
T {mirror, L 0.5 for output resistance} 280 1085 0 0 0.15 0.15 {}
T {wiring} -60 1200 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1300 0 0 {name=Cwout value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l74 lab=vss}
T {estimated wire load of the output to the ADC pin} -60 1345 0 0 0.15 0.15 {}
C {devices/capa.sym} 340 1300 0 0 {name=Cwf1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l75 lab=f1}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l76 lab=vss}
T {estimated wire load} 280 1345 0 0 0.15 0.15 {}
C {devices/capa.sym} 680 1300 0 0 {name=Cwf2 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 680 1270 0 1 {name=l77 lab=f2}
C {devices/lab_pin.sym} 680 1330 0 1 {name=l78 lab=vss}
T {estimated wire load} 620 1345 0 0 0.15 0.15 {}
C {devices/capa.sym} 1020 1300 0 0 {name=Cwx value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l79 lab=x}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l80 lab=vss}
T {estimated wire load} 960 1345 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vss}
