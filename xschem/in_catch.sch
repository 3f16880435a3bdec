v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {overshoot pull-down on in} 0 -150 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=in}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=pbs}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vss}
T {followers of in and vref} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mfi L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {follower of in, body on its source, lifts in into the lvt pair range} -60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=fin}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=fin}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=Mfii L=0.5 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {follower current from pbs, as in the input stage} 200 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 230 0 1 {name=l5 lab=fin}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6 lab=pbs}
C {devices/lab_pin.sym} 280 170 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=Mfr L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched follower of vref} 460 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 230 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 540 170 0 1 {name=l11 lab=fref}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 lab=fref}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=Mfri L=0.5 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same current as Mfii} 720 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 230 0 1 {name=l13 lab=fref}
C {devices/lab_pin.sym} 760 200 0 0 {name=l14 lab=pbs}
C {devices/lab_pin.sym} 800 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 1 {name=l16 lab=vdd}
T {comparator with a built-in offset, and the pull-down on in} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mr1 L=0.35 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reference side, 5/8 of the in side: the pull-down stays off until in is about 15 mV above vref; small and short so pdg moves within a nanosecond} -60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l17 lab=pdg}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=fref}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 lab=rt}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=rt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 600 0 0 {name=Mr2 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {in side of the pair} 200 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 630 0 1 {name=l21 lab=rd2}
C {devices/lab_pin.sym} 240 600 0 0 {name=l22 lab=fin}
C {devices/lab_pin.sym} 280 570 0 1 {name=l23 lab=rt}
C {devices/lab_pin.sym} 280 600 0 1 {name=l24 lab=rt}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=Mrt L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pair tail, about 25 uA} 460 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 630 0 1 {name=l25 lab=rt}
C {devices/lab_pin.sym} 500 600 0 0 {name=l26 lab=pbs}
C {devices/lab_pin.sym} 540 570 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=Mrd L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode} 720 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 0 1 {name=l29 lab=rd2}
C {devices/lab_pin.sym} 760 600 0 0 {name=l30 lab=rd2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 800 600 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=Mrm L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror output: holds pdg low while in sits at vref} 980 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l33 lab=pdg}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l34 lab=rd2}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Mpd L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down on in: takes the charge that the lagging gate line pushes into in after a large pulse, so no unit starves} 1240 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l37 lab=in}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l38 lab=pdg}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l40 lab=vss}
