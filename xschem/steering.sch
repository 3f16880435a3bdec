v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=r0}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=r1}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=r2}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=r3}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=dump}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=gl}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=hold_a0}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=hold_a1}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=hold_a2}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=hold_a3}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=hold_b0}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=hold_b1}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=hold_b2}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=hold_b3}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=steer_a}
C {devices/iopin.sym} -400 600 0 0 {name=p15 lab=steer_b}
C {devices/iopin.sym} -400 640 0 0 {name=p16 lab=pbs}
C {devices/iopin.sym} -400 680 0 0 {name=p17 lab=pinj}
C {devices/iopin.sym} -400 720 0 0 {name=p18 lab=nb}
C {devices/iopin.sym} -400 760 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -400 800 0 0 {name=p20 lab=vss}
T {tracking gate lines} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mfga L=0.35 W=50 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gl}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=ga}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=ga}
T {lvt follower at 150 uA sits about 0.45 V above gl; body at source} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mfgb L=0.35 W=50 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gl}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=gb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=gb}
T {lvt follower at 150 uA sits about 0.45 V above gl; body at source} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mfgon L=0.35 W=50 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=gl}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=gon}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=gon}
T {lvt follower at 150 uA sits about 0.45 V above gl; body at source} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mfgcs L=0.35 W=50 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=gl}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=gcs}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=gcs}
T {lvt follower at 150 uA sits about 0.45 V above gl; body at source} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpua L=0.5 W=112.5 nf=9 mult=1 ad=18.125 as=18.125 pd=127.9 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=pa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbs}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {150 uA pull-up, 1.5 times the fast PMOS diode} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mpub L=0.5 W=112.5 nf=9 mult=1 ad=18.125 as=18.125 pd=127.9 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=pb_b}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=pbs}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {150 uA pull-up, 1.5 times the fast PMOS diode} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mpuo L=0.5 W=112.5 nf=9 mult=1 ad=18.125 as=18.125 pd=127.9 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=gon}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=pbs}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {same current as ga and gb, so dump sits level with the ranges} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=Mpuc L=0.5 W=187.5 nf=15 mult=1 ad=29 as=29 pd=204.64 ps=204.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l29 lab=gcs}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 lab=pbs}
C {devices/lab_pin.sym} 320 230 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 1 {name=l32 lab=vdd}
T {250 uA: 100 uA for the drop, the rest matches the other followers} 240 305 0 0 0.2 0.2 {}
T {bank line switches} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mina_p L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 lab=sa_n}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=steer_a}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {steer inverter, about 15 fF on the steer pin} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=Mina_n L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l37 lab=sa_n}
C {devices/lab_pin.sym} 280 520 0 0 {name=l38 lab=steer_a}
C {devices/lab_pin.sym} 320 550 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l40 lab=vss}
T {steer inverter} 240 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=Minb_p L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l41 lab=sb_n}
C {devices/lab_pin.sym} 580 520 0 0 {name=l42 lab=steer_b}
C {devices/lab_pin.sym} 620 490 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 520 0 1 {name=l44 lab=vdd}
T {steer inverter, about 15 fF on the steer pin} 540 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Minb_n L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l45 lab=sb_n}
C {devices/lab_pin.sym} 880 520 0 0 {name=l46 lab=steer_b}
C {devices/lab_pin.sym} 920 550 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l48 lab=vss}
T {steer inverter} 840 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=Mswa L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l49 lab=ga}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=sa_n}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l51 lab=pa}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 lab=vdd}
T {connects the pull-up while bank A integrates} 1140 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=Mpda L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l53 lab=ga}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l54 lab=sa_n}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l56 lab=vss}
T {holds ga at vss while bank A is held} 1440 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mswb L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=gb}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 lab=sb_n}
C {devices/lab_pin.sym} 20 750 0 1 {name=l59 lab=pb_b}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 lab=vdd}
T {connects the pull-up while bank B integrates} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Mpdb L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l61 lab=gb}
C {devices/lab_pin.sym} 280 780 0 0 {name=l62 lab=sb_n}
C {devices/lab_pin.sym} 320 810 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l64 lab=vss}
T {holds gb at vss while bank B is held} 240 825 0 0 0.2 0.2 {}
T {clamp level} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=Rdel W=1.41 L=9.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l65 lab=gcs}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l66 lab=gc}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l67 lab=vss}
T {about 2.5 kohm, gc sits 0.25 V below gcs at 100 uA} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=Mdel L=2 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l68 lab=gc}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l69 lab=nb}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l71 lab=vss}
T {100 uA copy of the 10 uA reference} 240 1085 0 0 0.2 0.2 {}
T {cascode slices, one finger a unit} 0 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mca0 L=0.15 W=320 nf=64 mult=1 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l72 lab=hold_a0}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l73 lab=ga}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l74 lab=r0}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l75 lab=vss}
T {64 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mca1 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l76 lab=hold_a1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l77 lab=ga}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l78 lab=r1}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l79 lab=vss}
T {16 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mca2 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l80 lab=hold_a2}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l81 lab=ga}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l82 lab=r2}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l83 lab=vss}
T {4 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} 540 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mca3 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l84 lab=hold_a3}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l85 lab=ga}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l86 lab=r3}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l87 lab=vss}
T {1 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} 840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mcb0 L=0.15 W=320 nf=64 mult=1 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l88 lab=hold_b0}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l89 lab=gb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l90 lab=r0}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l91 lab=vss}
T {64 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} 1140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=Mcb1 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l92 lab=hold_b1}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l93 lab=gb}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l94 lab=r1}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l95 lab=vss}
T {16 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} 1440 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mcb2 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l96 lab=hold_b2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l97 lab=gb}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l98 lab=r2}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l99 lab=vss}
T {4 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} -60 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=Mcb3 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l100 lab=hold_b3}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l101 lab=gb}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l102 lab=r3}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l103 lab=vss}
T {1 slices of W=5: 1 uA each at rest, 60 uA each at 77 pC} 240 1605 0 0 0.2 0.2 {}
T {dummy slices: every held cap sees the drains of 64 slices} 0 1730 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=Mxa1 L=0.15 W=240 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l104 lab=hold_a1}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l107 lab=vss}
T {off; pads range 1 to the drain load of range 0, so all ranges see the same cap} -60 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=Mxa2 L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l108 lab=hold_a2}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l111 lab=vss}
T {off; pads range 2 to the drain load of range 0, so all ranges see the same cap} 240 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=Mxa3 L=0.15 W=315 nf=63 mult=1 ad=46.4 as=46.4 pd=338.56 ps=338.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l112 lab=hold_a3}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l115 lab=vss}
T {off; pads range 3 to the drain load of range 0, so all ranges see the same cap} 540 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=Mxb1 L=0.15 W=240 nf=48 mult=1 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l116 lab=hold_b1}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l119 lab=vss}
T {off; pads range 1 to the drain load of range 0, so all ranges see the same cap} 840 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=Mxb2 L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l120 lab=hold_b2}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l123 lab=vss}
T {off; pads range 2 to the drain load of range 0, so all ranges see the same cap} 1140 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=Mxb3 L=0.15 W=315 nf=63 mult=1 ad=46.4 as=46.4 pd=338.56 ps=338.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l124 lab=hold_b3}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l127 lab=vss}
T {off; pads range 3 to the drain load of range 0, so all ranges see the same cap} 1440 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=Mcd L=0.15 W=215 nf=43 mult=1 ad=31.9 as=31.9 pd=232.76 ps=232.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l128 lab=ddu}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l129 lab=gon}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l130 lab=dump}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l131 lab=vss}
T {43 dump slices, same density as the ranges} -60 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2080 0 0 {name=Mdd L=0.5 W=86 nf=43 mult=1 ad=12.76 as=12.76 pd=100.76 ps=100.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l132 lab=ddu}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l133 lab=ddu}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l135 lab=vdd}
T {dump diode to vdd, low drop even at 2.6 mA} 240 2125 0 0 0.2 0.2 {}
T {overflow clamps} 0 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=Mk0 L=0.15 W=1280 nf=64 mult=1 ad=185.6 as=191.4 pd=1298.56 ps=1339.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l137 lab=gc}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l138 lab=r0}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l139 lab=vss}
T {four times a slice; Vgs 0.25 V under the slices, so leakage stays small until the range overflows} -60 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=Mk1 L=0.15 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l141 lab=gc}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l142 lab=r1}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l143 lab=vss}
T {four times a slice; Vgs 0.25 V under the slices, so leakage stays small until the range overflows} 240 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2340 0 0 {name=Mk2 L=0.15 W=80 nf=4 mult=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2310 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l145 lab=gc}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l146 lab=r2}
C {devices/lab_pin.sym} 620 2340 0 1 {name=l147 lab=vss}
T {four times a slice; Vgs 0.25 V under the slices, so leakage stays small until the range overflows} 540 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=Mk3 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l149 lab=gc}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l150 lab=r3}
C {devices/lab_pin.sym} 920 2340 0 1 {name=l151 lab=vss}
T {four times a slice; Vgs 0.25 V under the slices, so leakage stays small until the range overflows} 840 2385 0 0 0.2 0.2 {}
T {standing-share injection} 0 2510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mj0 L=1 W=334.08 nf=64 mult=1 ad=48.4416 as=49.9554 pd=352.64 ps=363.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l152 lab=j0}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l153 lab=pinj}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l155 lab=vdd}
T {4.44 times the first build's 0.9 uA a unit, scaled with the standing sink} -60 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=Mja0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l156 lab=hold_a0}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l157 lab=sa_n}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l158 lab=j0}
C {devices/lab_pin.sym} 320 2600 0 1 {name=l159 lab=vdd}
T {into cap A while A integrates} 240 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=Mjb0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l160 lab=hold_b0}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l161 lab=sb_n}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l162 lab=j0}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l163 lab=vdd}
T {into cap B while B integrates} 540 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2600 0 0 {name=Mj1 L=1 W=83.52 nf=16 mult=1 ad=12.1104 as=13.6242 pd=88.16 ps=99.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l164 lab=j1}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l165 lab=pinj}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l167 lab=vdd}
T {same 13% trim} 840 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=Mja1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l168 lab=hold_a1}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l169 lab=sa_n}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l170 lab=j1}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l171 lab=vdd}
T {into cap A while A integrates} 1140 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2600 0 0 {name=Mjb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2630 0 1 {name=l172 lab=hold_b1}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l173 lab=sb_n}
C {devices/lab_pin.sym} 1520 2570 0 1 {name=l174 lab=j1}
C {devices/lab_pin.sym} 1520 2600 0 1 {name=l175 lab=vdd}
T {into cap B while B integrates} 1440 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=Mj2 L=1 W=20.88 nf=4 mult=1 ad=3.0276 as=4.5414 pd=22.04 ps=33.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l176 lab=j2}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l177 lab=pinj}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l179 lab=vdd}
T {same 13% trim} -60 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2860 0 0 {name=Mja2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2890 0 1 {name=l180 lab=hold_a2}
C {devices/lab_pin.sym} 280 2860 0 0 {name=l181 lab=sa_n}
C {devices/lab_pin.sym} 320 2830 0 1 {name=l182 lab=j2}
C {devices/lab_pin.sym} 320 2860 0 1 {name=l183 lab=vdd}
T {into cap A while A integrates} 240 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2860 0 0 {name=Mjb2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2890 0 1 {name=l184 lab=hold_b2}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l185 lab=sb_n}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l186 lab=j2}
C {devices/lab_pin.sym} 620 2860 0 1 {name=l187 lab=vdd}
T {into cap B while B integrates} 540 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2860 0 0 {name=Mj3 L=1 W=5.2222 nf=1 mult=1 ad=1.5144 as=1.5144 pd=11.0244 ps=11.0244 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2890 0 1 {name=l188 lab=j3}
C {devices/lab_pin.sym} 880 2860 0 0 {name=l189 lab=pinj}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 920 2860 0 1 {name=l191 lab=vdd}
T {same 13% trim} 840 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2860 0 0 {name=Mja3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2890 0 1 {name=l192 lab=hold_a3}
C {devices/lab_pin.sym} 1180 2860 0 0 {name=l193 lab=sa_n}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l194 lab=j3}
C {devices/lab_pin.sym} 1220 2860 0 1 {name=l195 lab=vdd}
T {into cap A while A integrates} 1140 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2860 0 0 {name=Mjb3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2890 0 1 {name=l196 lab=hold_b3}
C {devices/lab_pin.sym} 1480 2860 0 0 {name=l197 lab=sb_n}
C {devices/lab_pin.sym} 1520 2830 0 1 {name=l198 lab=j3}
C {devices/lab_pin.sym} 1520 2860 0 1 {name=l199 lab=vdd}
T {into cap B while B integrates} 1440 2905 0 0 0.2 0.2 {}
T {wire loads} 0 3030 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3120 0 0 {name=Cwga value=100f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l200 lab=ga}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l201 lab=vss}
T {estimated wire load} -60 3165 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3120 0 0 {name=Cwgb value=100f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 3090 0 1 {name=l202 lab=gb}
C {devices/lab_pin.sym} 300 3150 0 1 {name=l203 lab=vss}
T {estimated wire load} 240 3165 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3120 0 0 {name=Cwgon value=60f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 3090 0 1 {name=l204 lab=gon}
C {devices/lab_pin.sym} 600 3150 0 1 {name=l205 lab=vss}
T {estimated wire load} 540 3165 0 0 0.2 0.2 {}
T {kick compensation: the other bank line rises as this bank line falls} 0 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3130 0 0 {name=Mza0 L=0.15 W=160 nf=32 mult=1 ad=23.2 as=24.65 pd=169.28 ps=179.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3100 0 1 {name=lMza0t lab=hold_a0}
C {devices/lab_pin.sym} -20 3130 0 0 {name=lMza0g lab=gb}
C {devices/lab_pin.sym} 20 3160 0 1 {name=lMza0o lab=hold_a0}
C {devices/lab_pin.sym} 20 3130 0 1 {name=lMza0b lab=vss}
T {half the cascode width, source and drain on the cap: cancels the drain overlap charge of the falling bank-A gates} -60 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3390 0 0 {name=Mzb0 L=0.15 W=160 nf=32 mult=1 ad=23.2 as=24.65 pd=169.28 ps=179.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3360 0 1 {name=lMzb0t lab=hold_b0}
C {devices/lab_pin.sym} -20 3390 0 0 {name=lMzb0g lab=ga}
C {devices/lab_pin.sym} 20 3420 0 1 {name=lMzb0o lab=hold_b0}
C {devices/lab_pin.sym} 20 3390 0 1 {name=lMzb0b lab=vss}
T {mirror image for bank B} -60 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3130 0 0 {name=Mza1 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3100 0 1 {name=lMza1t lab=hold_a1}
C {devices/lab_pin.sym} 280 3130 0 0 {name=lMza1g lab=gb}
C {devices/lab_pin.sym} 320 3160 0 1 {name=lMza1o lab=hold_a1}
C {devices/lab_pin.sym} 320 3130 0 1 {name=lMza1b lab=vss}
T {same for this range} 240 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3390 0 0 {name=Mzb1 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3360 0 1 {name=lMzb1t lab=hold_b1}
C {devices/lab_pin.sym} 280 3390 0 0 {name=lMzb1g lab=ga}
C {devices/lab_pin.sym} 320 3420 0 1 {name=lMzb1o lab=hold_b1}
C {devices/lab_pin.sym} 320 3390 0 1 {name=lMzb1b lab=vss}
T {same for this range} 240 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3130 0 0 {name=Mza2 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3100 0 1 {name=lMza2t lab=hold_a2}
C {devices/lab_pin.sym} 580 3130 0 0 {name=lMza2g lab=gb}
C {devices/lab_pin.sym} 620 3160 0 1 {name=lMza2o lab=hold_a2}
C {devices/lab_pin.sym} 620 3130 0 1 {name=lMza2b lab=vss}
T {same for this range} 540 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3390 0 0 {name=Mzb2 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3360 0 1 {name=lMzb2t lab=hold_b2}
C {devices/lab_pin.sym} 580 3390 0 0 {name=lMzb2g lab=ga}
C {devices/lab_pin.sym} 620 3420 0 1 {name=lMzb2o lab=hold_b2}
C {devices/lab_pin.sym} 620 3390 0 1 {name=lMzb2b lab=vss}
T {same for this range} 540 3435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3130 0 0 {name=Mza3 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3100 0 1 {name=lMza3t lab=hold_a3}
C {devices/lab_pin.sym} 880 3130 0 0 {name=lMza3g lab=gb}
C {devices/lab_pin.sym} 920 3160 0 1 {name=lMza3o lab=hold_a3}
C {devices/lab_pin.sym} 920 3130 0 1 {name=lMza3b lab=vss}
T {same for this range} 840 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3390 0 0 {name=Mzb3 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3360 0 1 {name=lMzb3t lab=hold_b3}
C {devices/lab_pin.sym} 880 3390 0 0 {name=lMzb3g lab=ga}
C {devices/lab_pin.sym} 920 3420 0 1 {name=lMzb3o lab=hold_b3}
C {devices/lab_pin.sym} 920 3390 0 1 {name=lMzb3b lab=vss}
T {same for this range} 840 3435 0 0 0.2 0.2 {}
T {bank-line boost: pulls a turning-on line most of the way up at once, the follower sets the final level} 0 3700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3830 0 0 {name=Mlpa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3800 0 1 {name=lMlpat lab=vdd}
C {devices/lab_pin.sym} -20 3830 0 0 {name=lMlpag lab=ga}
C {devices/lab_pin.sym} 20 3860 0 1 {name=lMlpao lab=galo}
C {devices/lab_pin.sym} 20 3830 0 1 {name=lMlpab lab=vdd}
T {threshold near 0.9 V, well short of the final level so the line never overshoots} -60 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3830 0 0 {name=Mlna L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3800 0 1 {name=lMlnat lab=galo}
C {devices/lab_pin.sym} 280 3830 0 0 {name=lMlnag lab=ga}
C {devices/lab_pin.sym} 320 3860 0 1 {name=lMlnao lab=vss}
C {devices/lab_pin.sym} 320 3830 0 1 {name=lMlnab lab=vss}
T {pull-down of the same inverter} 240 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3830 0 0 {name=Mnp1a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3800 0 1 {name=lMnp1at lab=vdd}
C {devices/lab_pin.sym} 580 3830 0 0 {name=lMnp1ag lab=steer_a}
C {devices/lab_pin.sym} 620 3860 0 1 {name=lMnp1ao lab=bsta_n}
C {devices/lab_pin.sym} 620 3830 0 1 {name=lMnp1ab lab=vdd}
T {NAND of steer and line-low} 540 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3830 0 0 {name=Mnp2a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3800 0 1 {name=lMnp2at lab=vdd}
C {devices/lab_pin.sym} 880 3830 0 0 {name=lMnp2ag lab=galo}
C {devices/lab_pin.sym} 920 3860 0 1 {name=lMnp2ao lab=bsta_n}
C {devices/lab_pin.sym} 920 3830 0 1 {name=lMnp2ab lab=vdd}
T {NAND} 840 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3830 0 0 {name=Mnn1a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3800 0 1 {name=lMnn1at lab=bsta_n}
C {devices/lab_pin.sym} 1180 3830 0 0 {name=lMnn1ag lab=steer_a}
C {devices/lab_pin.sym} 1220 3860 0 1 {name=lMnn1ao lab=nsta}
C {devices/lab_pin.sym} 1220 3830 0 1 {name=lMnn1ab lab=vss}
T {NAND} 1140 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3830 0 0 {name=Mnn2a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3800 0 1 {name=lMnn2at lab=nsta}
C {devices/lab_pin.sym} 1480 3830 0 0 {name=lMnn2ag lab=galo}
C {devices/lab_pin.sym} 1520 3860 0 1 {name=lMnn2ao lab=vss}
C {devices/lab_pin.sym} 1520 3830 0 1 {name=lMnn2ab lab=vss}
T {NAND} 1440 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4090 0 0 {name=Mbsta L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4060 0 1 {name=lMbstat lab=vdd}
C {devices/lab_pin.sym} -20 4090 0 0 {name=lMbstag lab=bsta_n}
C {devices/lab_pin.sym} 20 4120 0 1 {name=lMbstao lab=ga}
C {devices/lab_pin.sym} 20 4090 0 1 {name=lMbstab lab=vdd}
T {about 1 mA: the line and its 2 pF of cascode and dummy gates reach 0.9 V in about 2 ns} -60 4135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3830 0 0 {name=Mlpb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3800 0 1 {name=lMlpbt lab=vdd}
C {devices/lab_pin.sym} 1780 3830 0 0 {name=lMlpbg lab=gb}
C {devices/lab_pin.sym} 1820 3860 0 1 {name=lMlpbo lab=gblo}
C {devices/lab_pin.sym} 1820 3830 0 1 {name=lMlpbb lab=vdd}
T {same skewed inverter} 1740 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3830 0 0 {name=Mlnb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3800 0 1 {name=lMlnbt lab=gblo}
C {devices/lab_pin.sym} 2080 3830 0 0 {name=lMlnbg lab=gb}
C {devices/lab_pin.sym} 2120 3860 0 1 {name=lMlnbo lab=vss}
C {devices/lab_pin.sym} 2120 3830 0 1 {name=lMlnbb lab=vss}
T {pull-down of the same inverter} 2040 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3830 0 0 {name=Mnp1b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3800 0 1 {name=lMnp1bt lab=vdd}
C {devices/lab_pin.sym} 2380 3830 0 0 {name=lMnp1bg lab=steer_b}
C {devices/lab_pin.sym} 2420 3860 0 1 {name=lMnp1bo lab=bstb_n}
C {devices/lab_pin.sym} 2420 3830 0 1 {name=lMnp1bb lab=vdd}
T {NAND of steer and line-low} 2340 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3830 0 0 {name=Mnp2b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3800 0 1 {name=lMnp2bt lab=vdd}
C {devices/lab_pin.sym} 2680 3830 0 0 {name=lMnp2bg lab=gblo}
C {devices/lab_pin.sym} 2720 3860 0 1 {name=lMnp2bo lab=bstb_n}
C {devices/lab_pin.sym} 2720 3830 0 1 {name=lMnp2bb lab=vdd}
T {NAND} 2640 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3830 0 0 {name=Mnn1b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 3800 0 1 {name=lMnn1bt lab=bstb_n}
C {devices/lab_pin.sym} 2980 3830 0 0 {name=lMnn1bg lab=steer_b}
C {devices/lab_pin.sym} 3020 3860 0 1 {name=lMnn1bo lab=nstb}
C {devices/lab_pin.sym} 3020 3830 0 1 {name=lMnn1bb lab=vss}
T {NAND} 2940 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 3830 0 0 {name=Mnn2b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 3800 0 1 {name=lMnn2bt lab=nstb}
C {devices/lab_pin.sym} 3280 3830 0 0 {name=lMnn2bg lab=gblo}
C {devices/lab_pin.sym} 3320 3860 0 1 {name=lMnn2bo lab=vss}
C {devices/lab_pin.sym} 3320 3830 0 1 {name=lMnn2bb lab=vss}
T {NAND} 3240 3875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4090 0 0 {name=Mbstb L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4060 0 1 {name=lMbstbt lab=vdd}
C {devices/lab_pin.sym} 1780 4090 0 0 {name=lMbstbg lab=bstb_n}
C {devices/lab_pin.sym} 1820 4120 0 1 {name=lMbstbo lab=gb}
C {devices/lab_pin.sym} 1820 4090 0 1 {name=lMbstbb lab=vdd}
T {same boost for bank B} 1740 4135 0 0 0.2 0.2 {}
