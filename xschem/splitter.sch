v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=in}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=gl}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=r0}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=r1}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=r2}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=r3}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=dump}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {128 splitter units, each on its own for mismatch; one unit of ranges 0, 1 and 2 is named for the benches} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M[124:0] L=2 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=r3,r2*3,r1*15,r0*63,dump*43}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {48 um2 at W/L 12: about 0.8 percent sigma over range 3's unit currents, Vdsat near 0.2 V at 64 uA} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mu0 L=2 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lu0d lab=r0}
C {devices/lab_pin.sym} 380 0 0 0 {name=lu0g lab=gl}
C {devices/lab_pin.sym} 420 30 0 1 {name=lu0s lab=in}
C {devices/lab_pin.sym} 420 0 0 1 {name=lu0b lab=vss}
T {same unit, drain on r0} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mu1 L=2 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lu1d lab=r1}
C {devices/lab_pin.sym} 680 0 0 0 {name=lu1g lab=gl}
C {devices/lab_pin.sym} 720 30 0 1 {name=lu1s lab=in}
C {devices/lab_pin.sym} 720 0 0 1 {name=lu1b lab=vss}
T {same unit, drain on r1} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mu2 L=2 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lu2d lab=r2}
C {devices/lab_pin.sym} 980 0 0 0 {name=lu2g lab=gl}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lu2s lab=in}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lu2b lab=vss}
T {same unit, drain on r2} 940 45 0 0 0.2 0.2 {}
T {wire loads} 0 170 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 260 0 0 {name=Cwin value=400f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 230 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 0 290 0 1 {name=l6 lab=vss}
T {estimated wire load} -60 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 260 0 0 {name=Cwgl value=300f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 230 0 1 {name=l7 lab=gl}
C {devices/lab_pin.sym} 300 290 0 1 {name=l8 lab=vss}
T {estimated wire load} 240 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 260 0 0 {name=Cwr0 value=150f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 230 0 1 {name=l9 lab=r0}
C {devices/lab_pin.sym} 600 290 0 1 {name=l10 lab=vss}
T {estimated wire load} 540 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 260 0 0 {name=Cwr1 value=60f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 230 0 1 {name=l11 lab=r1}
C {devices/lab_pin.sym} 900 290 0 1 {name=l12 lab=vss}
T {estimated wire load} 840 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 260 0 0 {name=Cwr2 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l13 lab=r2}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l14 lab=vss}
T {estimated wire load} 1140 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 260 0 0 {name=Cwr3 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l15 lab=r3}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l16 lab=vss}
T {estimated wire load} 1440 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=Cwdump value=100f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 490 0 1 {name=l17 lab=dump}
C {devices/lab_pin.sym} 0 550 0 1 {name=l18 lab=vss}
T {estimated wire load} -60 565 0 0 0.2 0.2 {}
