v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {held-node overflow for one bank} 0 -150 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=hold0}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=hold1}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=hold2}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=hold3}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=flag0}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=flag1}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=flag2}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=flag3}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=rst_n}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=steer}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=clk}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=gate_on}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vthr}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=vreset}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p15 lab=vss}
T {trip reference: vtrip is 0.9 vthr, and a replica of the detector pair turns it into the load bias} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rtop W=0.69 L=16 model=res_high_po spiceprefix=X mult=1}
T {res_high_po, about 7.5 kohm: 75 mV of the 0.75 V threshold} -60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 170 0 1 {name=l1 lab=vthr}
C {devices/lab_pin.sym} 0 230 0 1 {name=l2 lab=vtrip}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 200 0 0 {name=Rbot W=0.69 L=143 model=res_high_po spiceprefix=X mult=1}
T {res_high_po, about 68 kohm: 10 uA from vthr sets vtrip at 0.675 V} 200 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 170 0 1 {name=l4 lab=vtrip}
C {devices/lab_pin.sym} 260 230 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=Ctrip model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF holds vtrip still against the replica gate} 460 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 170 0 1 {name=l7 lab=vtrip}
C {devices/lab_pin.sym} 520 230 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=Mrep L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of a detector nfet with its gate at vtrip} 720 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 170 0 1 {name=l9 lab=ptrip}
C {devices/lab_pin.sym} 760 200 0 0 {name=l10 lab=vtrip}
C {devices/lab_pin.sym} 800 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=Mrd L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica load diode: the detector loads copy what Mrep draws at vtrip} 980 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l13 lab=ptrip}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l14 lab=ptrip}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=Cptrip model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF keeps the load bias quiet when detectors switch} 1240 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l18 lab=ptrip}
T {lift enable: second half of this bank window, outside calibration} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mpe1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND3 of the inverted clock, steer and gate_on} -60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=lift_a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l20 lab=clk_n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=Mpe2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parallel pfet of the NAND} 200 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 630 0 1 {name=l23 lab=lift_a}
C {devices/lab_pin.sym} 240 600 0 0 {name=l24 lab=steer}
C {devices/lab_pin.sym} 280 570 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=Mpe3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parallel pfet of the NAND} 460 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 630 0 1 {name=l27 lab=lift_a}
C {devices/lab_pin.sym} 500 600 0 0 {name=l28 lab=gate_on}
C {devices/lab_pin.sym} 540 570 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=Mne1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet on the inverted clock} 720 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 0 1 {name=l31 lab=lift_a}
C {devices/lab_pin.sym} 760 600 0 0 {name=l32 lab=clk_n}
C {devices/lab_pin.sym} 800 630 0 1 {name=l33 lab=en1}
C {devices/lab_pin.sym} 800 600 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=Mne2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet on the bank steering line} 980 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l35 lab=en1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l36 lab=steer}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l37 lab=en2}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Mne3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet on gate_on, low in calibration} 1240 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l39 lab=en2}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l40 lab=gate_on}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=Mpc L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local clock inverter} 1500 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l43 lab=clk_n}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l44 lab=clk}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=Mnc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 1760 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l47 lab=clk_n}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l48 lab=clk}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=Mpl L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift enable driver for four NAND inputs} 2020 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l51 lab=lift}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l52 lab=lift_a}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=Mnl L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 2280 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 570 0 1 {name=l55 lab=lift}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l56 lab=lift_a}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l58 lab=vss}
T {range 0: detector, overflow latch and lift switch} 0 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mdet0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {detector: its gate is the only load on the held node besides Mlift, and it stays on over the window} -60 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l59 lab=det0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l60 lab=hold0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=Mld0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load copies the replica, so det rises once the held node is below vtrip} 200 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l63 lab=det0}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l64 lab=ptrip}
C {devices/lab_pin.sym} 280 970 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=Mpi0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {squares the slow detector edge} 460 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l67 lab=detn0}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l68 lab=det0}
C {devices/lab_pin.sym} 540 970 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=Mni0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 720 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 970 0 1 {name=l71 lab=detn0}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l72 lab=det0}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=Mpy0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: set from the detector} 980 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l75 lab=set0}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l76 lab=detn0}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=Mpz0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: hold} 1240 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l79 lab=set0}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l80 lab=flagn0}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=Mny0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1500 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l83 lab=set0}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l84 lab=detn0}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l85 lab=sy0}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=Mnz0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1760 1050 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 970 0 1 {name=l87 lab=sy0}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l88 lab=flagn0}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=Mpr0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND: the bank reset clears the flag} -60 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l91 lab=flagn0}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l92 lab=rst_n}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1150 0 0 {name=Mps0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND, latch side} 200 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1180 0 1 {name=l95 lab=flagn0}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l96 lab=set0}
C {devices/lab_pin.sym} 280 1120 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1150 0 0 {name=Mnr0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 460 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l99 lab=flagn0}
C {devices/lab_pin.sym} 500 1150 0 0 {name=l100 lab=rst_n}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l101 lab=sr0}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1150 0 0 {name=Mns0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 720 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l103 lab=sr0}
C {devices/lab_pin.sym} 760 1150 0 0 {name=l104 lab=set0}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1150 0 0 {name=Mpf0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flag output} 980 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l107 lab=flag0}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l108 lab=flagn0}
C {devices/lab_pin.sym} 1060 1120 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1150 0 0 {name=Mnf0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 1240 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1120 0 1 {name=l111 lab=flag0}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l112 lab=flagn0}
C {devices/lab_pin.sym} 1320 1180 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1150 0 0 {name=Mpg0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1500 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1180 0 1 {name=l115 lab=liftg0}
C {devices/lab_pin.sym} 1540 1150 0 0 {name=l116 lab=flag0}
C {devices/lab_pin.sym} 1580 1120 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1150 0 0 {name=Mph0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1760 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1180 0 1 {name=l119 lab=liftg0}
C {devices/lab_pin.sym} 1800 1150 0 0 {name=l120 lab=lift}
C {devices/lab_pin.sym} 1840 1120 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1840 1150 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1150 0 0 {name=Mng0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2020 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1120 0 1 {name=l123 lab=liftg0}
C {devices/lab_pin.sym} 2060 1150 0 0 {name=l124 lab=flag0}
C {devices/lab_pin.sym} 2100 1180 0 1 {name=l125 lab=sg0}
C {devices/lab_pin.sym} 2100 1150 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1150 0 0 {name=Mnh0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2280 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 1120 0 1 {name=l127 lab=sg0}
C {devices/lab_pin.sym} 2320 1150 0 0 {name=l128 lab=lift}
C {devices/lab_pin.sym} 2360 1180 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2360 1150 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1150 0 0 {name=Mlift0 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift switch, about 600 ohm: restores the range node through its cascode from vreset in under 2 ns} 2540 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1180 0 1 {name=l131 lab=hold0}
C {devices/lab_pin.sym} 2580 1150 0 0 {name=l132 lab=liftg0}
C {devices/lab_pin.sym} 2620 1120 0 1 {name=l133 lab=vreset}
C {devices/lab_pin.sym} 2620 1150 0 1 {name=l134 lab=vdd}
T {range 1: detector, overflow latch and lift switch} 0 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mdet1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {detector: its gate is the only load on the held node besides Mlift, and it stays on over the window} -60 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l135 lab=det1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l136 lab=hold1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=Mld1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load copies the replica, so det rises once the held node is below vtrip} 200 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l139 lab=det1}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l140 lab=ptrip}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=Mpi1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {squares the slow detector edge} 460 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l143 lab=detn1}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l144 lab=det1}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=Mni1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 720 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l147 lab=detn1}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l148 lab=det1}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=Mpy1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: set from the detector} 980 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l151 lab=set1}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l152 lab=detn1}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=Mpz1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: hold} 1240 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l155 lab=set1}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l156 lab=flagn1}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=Mny1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1500 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l159 lab=set1}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l160 lab=detn1}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=l161 lab=sy1}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1400 0 0 {name=Mnz1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1760 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1370 0 1 {name=l163 lab=sy1}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l164 lab=flagn1}
C {devices/lab_pin.sym} 1840 1430 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1840 1400 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=Mpr1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND: the bank reset clears the flag} -60 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l167 lab=flagn1}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l168 lab=rst_n}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1550 0 0 {name=Mps1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND, latch side} 200 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1580 0 1 {name=l171 lab=flagn1}
C {devices/lab_pin.sym} 240 1550 0 0 {name=l172 lab=set1}
C {devices/lab_pin.sym} 280 1520 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 280 1550 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1550 0 0 {name=Mnr1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 460 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l175 lab=flagn1}
C {devices/lab_pin.sym} 500 1550 0 0 {name=l176 lab=rst_n}
C {devices/lab_pin.sym} 540 1580 0 1 {name=l177 lab=sr1}
C {devices/lab_pin.sym} 540 1550 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1550 0 0 {name=Mns1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 720 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1520 0 1 {name=l179 lab=sr1}
C {devices/lab_pin.sym} 760 1550 0 0 {name=l180 lab=set1}
C {devices/lab_pin.sym} 800 1580 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 800 1550 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1550 0 0 {name=Mpf1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flag output} 980 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1580 0 1 {name=l183 lab=flag1}
C {devices/lab_pin.sym} 1020 1550 0 0 {name=l184 lab=flagn1}
C {devices/lab_pin.sym} 1060 1520 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1060 1550 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1550 0 0 {name=Mnf1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 1240 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1520 0 1 {name=l187 lab=flag1}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l188 lab=flagn1}
C {devices/lab_pin.sym} 1320 1580 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1320 1550 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1550 0 0 {name=Mpg1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1500 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1580 0 1 {name=l191 lab=liftg1}
C {devices/lab_pin.sym} 1540 1550 0 0 {name=l192 lab=flag1}
C {devices/lab_pin.sym} 1580 1520 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1580 1550 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1550 0 0 {name=Mph1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1760 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1580 0 1 {name=l195 lab=liftg1}
C {devices/lab_pin.sym} 1800 1550 0 0 {name=l196 lab=lift}
C {devices/lab_pin.sym} 1840 1520 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1840 1550 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1550 0 0 {name=Mng1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2020 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1520 0 1 {name=l199 lab=liftg1}
C {devices/lab_pin.sym} 2060 1550 0 0 {name=l200 lab=flag1}
C {devices/lab_pin.sym} 2100 1580 0 1 {name=l201 lab=sg1}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1550 0 0 {name=Mnh1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2280 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 1520 0 1 {name=l203 lab=sg1}
C {devices/lab_pin.sym} 2320 1550 0 0 {name=l204 lab=lift}
C {devices/lab_pin.sym} 2360 1580 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2360 1550 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1550 0 0 {name=Mlift1 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift switch, about 600 ohm: restores the range node through its cascode from vreset in under 2 ns} 2540 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1580 0 1 {name=l207 lab=hold1}
C {devices/lab_pin.sym} 2580 1550 0 0 {name=l208 lab=liftg1}
C {devices/lab_pin.sym} 2620 1520 0 1 {name=l209 lab=vreset}
C {devices/lab_pin.sym} 2620 1550 0 1 {name=l210 lab=vdd}
T {range 2: detector, overflow latch and lift switch} 0 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mdet2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {detector: its gate is the only load on the held node besides Mlift, and it stays on over the window} -60 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l211 lab=det2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l212 lab=hold2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=Mld2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load copies the replica, so det rises once the held node is below vtrip} 200 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l215 lab=det2}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l216 lab=ptrip}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=Mpi2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {squares the slow detector edge} 460 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l219 lab=detn2}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l220 lab=det2}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=Mni2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 720 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l223 lab=detn2}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l224 lab=det2}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=Mpy2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: set from the detector} 980 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l227 lab=set2}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l228 lab=detn2}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l230 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=Mpz2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: hold} 1240 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l231 lab=set2}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l232 lab=flagn2}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1800 0 0 {name=Mny2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1500 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l235 lab=set2}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l236 lab=detn2}
C {devices/lab_pin.sym} 1580 1830 0 1 {name=l237 lab=sy2}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1800 0 0 {name=Mnz2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1760 1850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1770 0 1 {name=l239 lab=sy2}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l240 lab=flagn2}
C {devices/lab_pin.sym} 1840 1830 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1840 1800 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1950 0 0 {name=Mpr2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND: the bank reset clears the flag} -60 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l243 lab=flagn2}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l244 lab=rst_n}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1950 0 0 {name=Mps2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND, latch side} 200 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1980 0 1 {name=l247 lab=flagn2}
C {devices/lab_pin.sym} 240 1950 0 0 {name=l248 lab=set2}
C {devices/lab_pin.sym} 280 1920 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 280 1950 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1950 0 0 {name=Mnr2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 460 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1920 0 1 {name=l251 lab=flagn2}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l252 lab=rst_n}
C {devices/lab_pin.sym} 540 1980 0 1 {name=l253 lab=sr2}
C {devices/lab_pin.sym} 540 1950 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1950 0 0 {name=Mns2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 720 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1920 0 1 {name=l255 lab=sr2}
C {devices/lab_pin.sym} 760 1950 0 0 {name=l256 lab=set2}
C {devices/lab_pin.sym} 800 1980 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 800 1950 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1950 0 0 {name=Mpf2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flag output} 980 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1980 0 1 {name=l259 lab=flag2}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l260 lab=flagn2}
C {devices/lab_pin.sym} 1060 1920 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l262 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1950 0 0 {name=Mnf2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 1240 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1920 0 1 {name=l263 lab=flag2}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l264 lab=flagn2}
C {devices/lab_pin.sym} 1320 1980 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1320 1950 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1950 0 0 {name=Mpg2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1500 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1980 0 1 {name=l267 lab=liftg2}
C {devices/lab_pin.sym} 1540 1950 0 0 {name=l268 lab=flag2}
C {devices/lab_pin.sym} 1580 1920 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1580 1950 0 1 {name=l270 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1950 0 0 {name=Mph2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1760 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1980 0 1 {name=l271 lab=liftg2}
C {devices/lab_pin.sym} 1800 1950 0 0 {name=l272 lab=lift}
C {devices/lab_pin.sym} 1840 1920 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1840 1950 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1950 0 0 {name=Mng2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2020 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1920 0 1 {name=l275 lab=liftg2}
C {devices/lab_pin.sym} 2060 1950 0 0 {name=l276 lab=flag2}
C {devices/lab_pin.sym} 2100 1980 0 1 {name=l277 lab=sg2}
C {devices/lab_pin.sym} 2100 1950 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1950 0 0 {name=Mnh2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2280 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 1920 0 1 {name=l279 lab=sg2}
C {devices/lab_pin.sym} 2320 1950 0 0 {name=l280 lab=lift}
C {devices/lab_pin.sym} 2360 1980 0 1 {name=l281 lab=vss}
C {devices/lab_pin.sym} 2360 1950 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1950 0 0 {name=Mlift2 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift switch, about 600 ohm: restores the range node through its cascode from vreset in under 2 ns} 2540 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1980 0 1 {name=l283 lab=hold2}
C {devices/lab_pin.sym} 2580 1950 0 0 {name=l284 lab=liftg2}
C {devices/lab_pin.sym} 2620 1920 0 1 {name=l285 lab=vreset}
C {devices/lab_pin.sym} 2620 1950 0 1 {name=l286 lab=vdd}
T {range 3: detector, overflow latch and lift switch} 0 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mdet3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {detector: its gate is the only load on the held node besides Mlift, and it stays on over the window} -60 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l287 lab=det3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l288 lab=hold3}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l289 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2200 0 0 {name=Mld3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load copies the replica, so det rises once the held node is below vtrip} 200 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l291 lab=det3}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l292 lab=ptrip}
C {devices/lab_pin.sym} 280 2170 0 1 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l294 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=Mpi3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {squares the slow detector edge} 460 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2230 0 1 {name=l295 lab=detn3}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l296 lab=det3}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l298 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=Mni3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 720 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l299 lab=detn3}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l300 lab=det3}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l301 lab=vss}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l302 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=Mpy3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: set from the detector} 980 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l303 lab=set3}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l304 lab=detn3}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l306 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=Mpz3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch NAND: hold} 1240 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=l307 lab=set3}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l308 lab=flagn3}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l310 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2200 0 0 {name=Mny3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1500 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l311 lab=set3}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l312 lab=detn3}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l313 lab=sy3}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2200 0 0 {name=Mnz3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1760 2250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 2170 0 1 {name=l315 lab=sy3}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l316 lab=flagn3}
C {devices/lab_pin.sym} 1840 2230 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 1840 2200 0 1 {name=l318 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2350 0 0 {name=Mpr3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND: the bank reset clears the flag} -60 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l319 lab=flagn3}
C {devices/lab_pin.sym} -20 2350 0 0 {name=l320 lab=rst_n}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l322 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2350 0 0 {name=Mps3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear NAND, latch side} 200 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 2380 0 1 {name=l323 lab=flagn3}
C {devices/lab_pin.sym} 240 2350 0 0 {name=l324 lab=set3}
C {devices/lab_pin.sym} 280 2320 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 280 2350 0 1 {name=l326 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2350 0 0 {name=Mnr3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 460 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 2320 0 1 {name=l327 lab=flagn3}
C {devices/lab_pin.sym} 500 2350 0 0 {name=l328 lab=rst_n}
C {devices/lab_pin.sym} 540 2380 0 1 {name=l329 lab=sr3}
C {devices/lab_pin.sym} 540 2350 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2350 0 0 {name=Mns3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 720 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 2320 0 1 {name=l331 lab=sr3}
C {devices/lab_pin.sym} 760 2350 0 0 {name=l332 lab=set3}
C {devices/lab_pin.sym} 800 2380 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} 800 2350 0 1 {name=l334 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2350 0 0 {name=Mpf3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flag output} 980 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 2380 0 1 {name=l335 lab=flag3}
C {devices/lab_pin.sym} 1020 2350 0 0 {name=l336 lab=flagn3}
C {devices/lab_pin.sym} 1060 2320 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 1060 2350 0 1 {name=l338 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2350 0 0 {name=Mnf3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 1240 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 2320 0 1 {name=l339 lab=flag3}
C {devices/lab_pin.sym} 1280 2350 0 0 {name=l340 lab=flagn3}
C {devices/lab_pin.sym} 1320 2380 0 1 {name=l341 lab=vss}
C {devices/lab_pin.sym} 1320 2350 0 1 {name=l342 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2350 0 0 {name=Mpg3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1500 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 2380 0 1 {name=l343 lab=liftg3}
C {devices/lab_pin.sym} 1540 2350 0 0 {name=l344 lab=flag3}
C {devices/lab_pin.sym} 1580 2320 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 1580 2350 0 1 {name=l346 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2350 0 0 {name=Mph3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift gate NAND} 1760 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 2380 0 1 {name=l347 lab=liftg3}
C {devices/lab_pin.sym} 1800 2350 0 0 {name=l348 lab=lift}
C {devices/lab_pin.sym} 1840 2320 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 1840 2350 0 1 {name=l350 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2350 0 0 {name=Mng3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2020 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 2320 0 1 {name=l351 lab=liftg3}
C {devices/lab_pin.sym} 2060 2350 0 0 {name=l352 lab=flag3}
C {devices/lab_pin.sym} 2100 2380 0 1 {name=l353 lab=sg3}
C {devices/lab_pin.sym} 2100 2350 0 1 {name=l354 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2350 0 0 {name=Mnh3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 2280 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 2320 0 1 {name=l355 lab=sg3}
C {devices/lab_pin.sym} 2320 2350 0 0 {name=l356 lab=lift}
C {devices/lab_pin.sym} 2360 2380 0 1 {name=l357 lab=vss}
C {devices/lab_pin.sym} 2360 2350 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2350 0 0 {name=Mlift3 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {lift switch, about 600 ohm: restores the range node through its cascode from vreset in under 2 ns} 2540 2400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 2380 0 1 {name=l359 lab=hold3}
C {devices/lab_pin.sym} 2580 2350 0 0 {name=l360 lab=liftg3}
C {devices/lab_pin.sym} 2620 2320 0 1 {name=l361 lab=vreset}
C {devices/lab_pin.sym} 2620 2350 0 1 {name=l362 lab=vdd}
