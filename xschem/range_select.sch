v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range decision: a flagged cap counts as overflowed} 0 -150 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=cr0}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=cr1}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=cr2}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=bank}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=flag_a0}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=flag_a1}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=flag_a2}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=flag_b0}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=flag_b1}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=flag_b2}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=c0}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=c1}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=c2}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=vss}
T {bank select of the flags and OR into each comparator decision} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mpb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bank inverter for the flag select} -60 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=bank_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=bank}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=Mnb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 200 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 170 0 1 {name=l5 lab=bank_n}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6 lab=bank}
C {devices/lab_pin.sym} 280 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l8 lab=vss}
T {range 0} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mpa0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, held bank A} -60 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 530 0 1 {name=l9 lab=pm0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10 lab=bank}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 500 0 0 {name=Mpfa0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, flag of A} 200 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 530 0 1 {name=l13 lab=pm0}
C {devices/lab_pin.sym} 240 500 0 0 {name=l14 lab=flag_a0}
C {devices/lab_pin.sym} 280 470 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=Mpbn0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, held bank B} 460 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 530 0 1 {name=l17 lab=ovn0}
C {devices/lab_pin.sym} 500 500 0 0 {name=l18 lab=bank_n}
C {devices/lab_pin.sym} 540 470 0 1 {name=l19 lab=pm0}
C {devices/lab_pin.sym} 540 500 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 500 0 0 {name=Mpfb0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, flag of B} 720 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 530 0 1 {name=l21 lab=ovn0}
C {devices/lab_pin.sym} 760 500 0 0 {name=l22 lab=flag_b0}
C {devices/lab_pin.sym} 800 470 0 1 {name=l23 lab=pm0}
C {devices/lab_pin.sym} 800 500 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=Mna0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 980 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l25 lab=ovn0}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l26 lab=bank}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l27 lab=sa0}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=Mnfa0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1240 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l29 lab=sa0}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l30 lab=flag_a0}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=Mnbn0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1500 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l33 lab=ovn0}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l34 lab=bank_n}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l35 lab=sb0}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 500 0 0 {name=Mnfb0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1760 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l37 lab=sb0}
C {devices/lab_pin.sym} 1800 500 0 0 {name=l38 lab=flag_b0}
C {devices/lab_pin.sym} 1840 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1840 500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=Mpcn0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {comparator output inverter} -60 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 680 0 1 {name=l41 lab=crn0}
C {devices/lab_pin.sym} -20 650 0 0 {name=l42 lab=cr0}
C {devices/lab_pin.sym} 20 620 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 650 0 0 {name=Mncn0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 200 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 620 0 1 {name=l45 lab=crn0}
C {devices/lab_pin.sym} 240 650 0 0 {name=l46 lab=cr0}
C {devices/lab_pin.sym} 280 680 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 280 650 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 650 0 0 {name=Mpo10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OR as NAND of inverted inputs, drives the select latch and the controller} 460 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 680 0 1 {name=l49 lab=c0}
C {devices/lab_pin.sym} 500 650 0 0 {name=l50 lab=crn0}
C {devices/lab_pin.sym} 540 620 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 540 650 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 650 0 0 {name=Mpo20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parallel pfet of the NAND} 720 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 680 0 1 {name=l53 lab=c0}
C {devices/lab_pin.sym} 760 650 0 0 {name=l54 lab=ovn0}
C {devices/lab_pin.sym} 800 620 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 800 650 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 650 0 0 {name=Mno10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 980 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l57 lab=c0}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l58 lab=crn0}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l59 lab=so0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 650 0 0 {name=Mno20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1240 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l61 lab=so0}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l62 lab=ovn0}
C {devices/lab_pin.sym} 1320 680 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l64 lab=vss}
T {range 1} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mpa1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, held bank A} -60 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 830 0 1 {name=l65 lab=pm1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=bank}
C {devices/lab_pin.sym} 20 770 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=Mpfa1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, flag of A} 200 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 830 0 1 {name=l69 lab=pm1}
C {devices/lab_pin.sym} 240 800 0 0 {name=l70 lab=flag_a1}
C {devices/lab_pin.sym} 280 770 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=Mpbn1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, held bank B} 460 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 830 0 1 {name=l73 lab=ovn1}
C {devices/lab_pin.sym} 500 800 0 0 {name=l74 lab=bank_n}
C {devices/lab_pin.sym} 540 770 0 1 {name=l75 lab=pm1}
C {devices/lab_pin.sym} 540 800 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=Mpfb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, flag of B} 720 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 830 0 1 {name=l77 lab=ovn1}
C {devices/lab_pin.sym} 760 800 0 0 {name=l78 lab=flag_b1}
C {devices/lab_pin.sym} 800 770 0 1 {name=l79 lab=pm1}
C {devices/lab_pin.sym} 800 800 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=Mna1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 980 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l81 lab=ovn1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l82 lab=bank}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l83 lab=sa1}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=Mnfa1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1240 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l85 lab=sa1}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l86 lab=flag_a1}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=Mnbn1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1500 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l89 lab=ovn1}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l90 lab=bank_n}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l91 lab=sb1}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=Mnfb1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1760 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l93 lab=sb1}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l94 lab=flag_b1}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=Mpcn1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {comparator output inverter} -60 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 980 0 1 {name=l97 lab=crn1}
C {devices/lab_pin.sym} -20 950 0 0 {name=l98 lab=cr1}
C {devices/lab_pin.sym} 20 920 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 950 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 950 0 0 {name=Mncn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 200 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 920 0 1 {name=l101 lab=crn1}
C {devices/lab_pin.sym} 240 950 0 0 {name=l102 lab=cr1}
C {devices/lab_pin.sym} 280 980 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 950 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 950 0 0 {name=Mpo11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OR as NAND of inverted inputs, drives the select latch and the controller} 460 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 980 0 1 {name=l105 lab=c1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l106 lab=crn1}
C {devices/lab_pin.sym} 540 920 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 540 950 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 950 0 0 {name=Mpo21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parallel pfet of the NAND} 720 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 980 0 1 {name=l109 lab=c1}
C {devices/lab_pin.sym} 760 950 0 0 {name=l110 lab=ovn1}
C {devices/lab_pin.sym} 800 920 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 800 950 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 950 0 0 {name=Mno11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 980 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l113 lab=c1}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l114 lab=crn1}
C {devices/lab_pin.sym} 1060 980 0 1 {name=l115 lab=so1}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=Mno21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1240 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l117 lab=so1}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l118 lab=ovn1}
C {devices/lab_pin.sym} 1320 980 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l120 lab=vss}
T {range 2} 0 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mpa2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, held bank A} -60 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l121 lab=pm2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 lab=bank}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=Mpfa2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, flag of A} 200 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l125 lab=pm2}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l126 lab=flag_a2}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=Mpbn2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, held bank B} 460 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l129 lab=ovn2}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l130 lab=bank_n}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l131 lab=pm2}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1100 0 0 {name=Mpfb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {AOI22 pfet, flag of B} 720 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l133 lab=ovn2}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l134 lab=flag_b2}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l135 lab=pm2}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=Mna2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 980 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l137 lab=ovn2}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l138 lab=bank}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l139 lab=sa2}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=Mnfa2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1240 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l141 lab=sa2}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l142 lab=flag_a2}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=Mnbn2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1500 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l145 lab=ovn2}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l146 lab=bank_n}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l147 lab=sb2}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=Mnfb2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {AOI22 series nfet} 1760 1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l149 lab=sb2}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l150 lab=flag_b2}
C {devices/lab_pin.sym} 1840 1130 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1840 1100 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=Mpcn2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {comparator output inverter} -60 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l153 lab=crn2}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l154 lab=cr2}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1250 0 0 {name=Mncn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet of the same inverter} 200 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1220 0 1 {name=l157 lab=crn2}
C {devices/lab_pin.sym} 240 1250 0 0 {name=l158 lab=cr2}
C {devices/lab_pin.sym} 280 1280 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1250 0 0 {name=Mpo12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OR as NAND of inverted inputs, drives the select latch and the controller} 460 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l161 lab=c2}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l162 lab=crn2}
C {devices/lab_pin.sym} 540 1220 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 540 1250 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1250 0 0 {name=Mpo22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parallel pfet of the NAND} 720 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1280 0 1 {name=l165 lab=c2}
C {devices/lab_pin.sym} 760 1250 0 0 {name=l166 lab=ovn2}
C {devices/lab_pin.sym} 800 1220 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 800 1250 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1250 0 0 {name=Mno12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 980 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 1220 0 1 {name=l169 lab=c2}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l170 lab=crn2}
C {devices/lab_pin.sym} 1060 1280 0 1 {name=l171 lab=so2}
C {devices/lab_pin.sym} 1060 1250 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1250 0 0 {name=Mno22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series nfet} 1240 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l173 lab=so2}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l174 lab=ovn2}
C {devices/lab_pin.sym} 1320 1280 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l176 lab=vss}
