v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=in}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=code0}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=code1}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=code2}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=code3}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=code4}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=code5}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=half}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=dref}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vss}
T {reference and fixed part} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=4 W=77 nf=7 mult=1 ad=12.76 as=12.76 pd=90.32 ps=90.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=dref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA diode, 130 nA a um, so mid code gives 16.6 uA: a held node is about 1.23 pF, and the clamps and the injection take a few per cent at rest; weak inversion keeps Vdsat near 0.1 V} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mfix L=4 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=dref}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {9.6 uA fixed part} 240 45 0 0 0.2 0.2 {}
T {binary branches, steered to in or to vdd} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Ms_half L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=d_half}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=dref}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
T {50 nA} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Mon_half L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l13 lab=in}
C {devices/lab_pin.sym} 280 260 0 0 {name=l14 lab=half}
C {devices/lab_pin.sym} 320 290 0 1 {name=l15 lab=d_half}
C {devices/lab_pin.sym} 320 260 0 1 {name=l16 lab=vss}
T {to in} 240 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Moff_half L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l18 lab=half_n}
C {devices/lab_pin.sym} 620 290 0 1 {name=l19 lab=d_half}
C {devices/lab_pin.sym} 620 260 0 1 {name=l20 lab=vss}
T {to vdd, keeps the branch running} 540 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=Mip_half L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l21 lab=half_n}
C {devices/lab_pin.sym} 880 260 0 0 {name=l22 lab=half}
C {devices/lab_pin.sym} 920 230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 920 260 0 1 {name=l24 lab=vdd}
T {inverter} 840 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Min_half L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=half_n}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=half}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=vss}
T {inverter} 1140 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=Ms_b0 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l29 lab=d_b0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l30 lab=dref}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l32 lab=vss}
T {100 nA} 1440 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mon_b0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=in}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=code0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=d_b0}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {to in} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=Moff_b0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l38 lab=code0_n}
C {devices/lab_pin.sym} 320 550 0 1 {name=l39 lab=d_b0}
C {devices/lab_pin.sym} 320 520 0 1 {name=l40 lab=vss}
T {to vdd, keeps the branch running} 240 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=Mip_b0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l41 lab=code0_n}
C {devices/lab_pin.sym} 580 520 0 0 {name=l42 lab=code0}
C {devices/lab_pin.sym} 620 490 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 520 0 1 {name=l44 lab=vdd}
T {inverter} 540 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Min_b0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l45 lab=code0_n}
C {devices/lab_pin.sym} 880 520 0 0 {name=l46 lab=code0}
C {devices/lab_pin.sym} 920 550 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l48 lab=vss}
T {inverter} 840 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Ms_b1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l49 lab=d_b1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=dref}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 lab=vss}
T {200 nA} 1140 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=Mon_b1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l53 lab=in}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l54 lab=code1}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l55 lab=d_b1}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l56 lab=vss}
T {to in} 1440 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Moff_b1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 lab=code1_n}
C {devices/lab_pin.sym} 20 810 0 1 {name=l59 lab=d_b1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 lab=vss}
T {to vdd, keeps the branch running} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=Mip_b1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 1 {name=l61 lab=code1_n}
C {devices/lab_pin.sym} 280 780 0 0 {name=l62 lab=code1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l64 lab=vdd}
T {inverter} 240 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Min_b1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l65 lab=code1_n}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 lab=code1}
C {devices/lab_pin.sym} 620 810 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l68 lab=vss}
T {inverter} 540 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Ms_b2 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l69 lab=d_b2}
C {devices/lab_pin.sym} 880 780 0 0 {name=l70 lab=dref}
C {devices/lab_pin.sym} 920 810 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l72 lab=vss}
T {400 nA} 840 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=Mon_b2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l73 lab=in}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l74 lab=code2}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l75 lab=d_b2}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l76 lab=vss}
T {to in} 1140 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=Moff_b2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l78 lab=code2_n}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l79 lab=d_b2}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l80 lab=vss}
T {to vdd, keeps the branch running} 1440 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mip_b2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=code2_n}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 lab=code2}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdd}
T {inverter} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=Min_b2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l85 lab=code2_n}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l86 lab=code2}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l88 lab=vss}
T {inverter} 240 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=Ms_b3 L=4 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l89 lab=d_b3}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l90 lab=dref}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l92 lab=vss}
T {800 nA} 540 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=Mon_b3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l93 lab=in}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l94 lab=code3}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l95 lab=d_b3}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l96 lab=vss}
T {to in} 840 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=Moff_b3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l98 lab=code3_n}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l99 lab=d_b3}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l100 lab=vss}
T {to vdd, keeps the branch running} 1140 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=Mip_b3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l101 lab=code3_n}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l102 lab=code3}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l104 lab=vdd}
T {inverter} 1440 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Min_b3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l105 lab=code3_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l106 lab=code3}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l108 lab=vss}
T {inverter} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Ms_b4 L=4 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l109 lab=d_b4}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l110 lab=dref}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l112 lab=vss}
T {1600 nA} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mon_b4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l113 lab=in}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l114 lab=code4}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l115 lab=d_b4}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l116 lab=vss}
T {to in} 540 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Moff_b4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l118 lab=code4_n}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l119 lab=d_b4}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l120 lab=vss}
T {to vdd, keeps the branch running} 840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=Mip_b4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l121 lab=code4_n}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l122 lab=code4}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l124 lab=vdd}
T {inverter} 1140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=Min_b4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l125 lab=code4_n}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l126 lab=code4}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l128 lab=vss}
T {inverter} 1440 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Ms_b5 L=4 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l129 lab=d_b5}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l130 lab=dref}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l132 lab=vss}
T {3200 nA} -60 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=Mon_b5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l133 lab=in}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l134 lab=code5}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l135 lab=d_b5}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l136 lab=vss}
T {to in} 240 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=Moff_b5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l138 lab=code5_n}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l139 lab=d_b5}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l140 lab=vss}
T {to vdd, keeps the branch running} 540 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=Mip_b5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l141 lab=code5_n}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l142 lab=code5}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l144 lab=vdd}
T {inverter} 840 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=Min_b5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l145 lab=code5_n}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l146 lab=code5}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l148 lab=vss}
T {inverter} 1140 1605 0 0 0.2 0.2 {}
