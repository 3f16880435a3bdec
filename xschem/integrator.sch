v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank A} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Ca model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1.000 pF at tt (2.00 fF/um2 and 0.19 fF/um of edge on 22.175 um sides)} 110 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -30 0 1 {name=la1 lab=hold_a}
C {devices/lab_pin.sym} 100 30 0 1 {name=la2 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=Cwa value=30f footprint=1206 device="wire load"}
T {estimated wire load of the held node} -100 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 1 {name=law lab=hold_a}
C {devices/lab_pin.sym} 0 30 0 1 {name=lax lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mrsta L=0.15 W=12 nf=6 mult=1 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset switch, about 300 ohm, settles a cap from the bottom of range to vreset within the 10 ns of reset} 240 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=la3 lab=vreset}
C {devices/lab_pin.sym} 280 0 0 0 {name=la4 lab=rst_a_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=la5 lab=hold_a}
C {devices/lab_pin.sym} 320 0 0 1 {name=la6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mduma L=0.15 W=6 nf=3 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half-size dummy on the opposite phase takes back the channel charge} 440 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=la7 lab=hold_a}
C {devices/lab_pin.sym} 480 0 0 0 {name=la8 lab=rst_a}
C {devices/lab_pin.sym} 520 30 0 1 {name=la9 lab=hold_a}
C {devices/lab_pin.sym} 520 0 0 1 {name=la10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mipa L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local inverter, so the dummy edge tracks the switch edge} 640 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=la11 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=la12 lab=rst_a_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=la13 lab=rst_a}
C {devices/lab_pin.sym} 720 0 0 1 {name=la14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Mina L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=la15 lab=rst_a}
C {devices/lab_pin.sym} 680 100 0 0 {name=la16 lab=rst_a_n}
C {devices/lab_pin.sym} 720 130 0 1 {name=la17 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=la18 lab=vss}
T {bank B} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=Cb model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1.000 pF at tt (2.00 fF/um2 and 0.19 fF/um of edge on 22.175 um sides)} 110 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 370 0 1 {name=lb1 lab=hold_b}
C {devices/lab_pin.sym} 100 430 0 1 {name=lb2 lab=vss}
C {devices/capa.sym} 0 400 0 0 {name=Cwb value=30f footprint=1206 device="wire load"}
T {estimated wire load of the held node} -100 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 370 0 1 {name=lbw lab=hold_b}
C {devices/lab_pin.sym} 0 430 0 1 {name=lbx lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mrstb L=0.15 W=12 nf=6 mult=1 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset switch, about 300 ohm, settles a cap from the bottom of range to vreset within the 10 ns of reset} 240 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 1 {name=lb3 lab=vreset}
C {devices/lab_pin.sym} 280 400 0 0 {name=lb4 lab=rst_b_n}
C {devices/lab_pin.sym} 320 430 0 1 {name=lb5 lab=hold_b}
C {devices/lab_pin.sym} 320 400 0 1 {name=lb6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=Mdumb L=0.15 W=6 nf=3 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half-size dummy on the opposite phase takes back the channel charge} 440 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 370 0 1 {name=lb7 lab=hold_b}
C {devices/lab_pin.sym} 480 400 0 0 {name=lb8 lab=rst_b}
C {devices/lab_pin.sym} 520 430 0 1 {name=lb9 lab=hold_b}
C {devices/lab_pin.sym} 520 400 0 1 {name=lb10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=Mipb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local inverter, so the dummy edge tracks the switch edge} 640 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 370 0 1 {name=lb11 lab=vdd}
C {devices/lab_pin.sym} 680 400 0 0 {name=lb12 lab=rst_b_n}
C {devices/lab_pin.sym} 720 430 0 1 {name=lb13 lab=rst_b}
C {devices/lab_pin.sym} 720 400 0 1 {name=lb14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=Minb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=lb15 lab=rst_b}
C {devices/lab_pin.sym} 680 500 0 0 {name=lb16 lab=rst_b_n}
C {devices/lab_pin.sym} 720 530 0 1 {name=lb17 lab=vss}
C {devices/lab_pin.sym} 720 500 0 1 {name=lb18 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=hold_a}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=hold_b}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=rst_a_n}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=rst_b_n}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=vreset}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=vss}
