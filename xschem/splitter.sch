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
T {128 splitter units, each on its own for mismatch} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M[127:0] L=2 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=r3,r2*4,r1*16,r0*64,dump*43}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {48 um2 at W/L 12: about 0.8 percent sigma over range 3's unit currents, Vdsat near 0.2 V at 64 uA} -60 45 0 0 0.2 0.2 {}
