v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=anode}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=sense}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=gl}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=gate_on}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=pbs}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=nb}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vss}
T {gate switch and calibration load} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mgate L=0.15 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=anode}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {about 8 ohm, 60 mV at the 7.7 mA peak} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mgi_p L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=gate_off}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_on}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {gate_on inverter} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mgi_n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=gate_off}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=gate_on}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {gate_on inverter} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mcal L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=ccal}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=gate_off}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=in}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {puts the calibration cap on in} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Ccal model=cap_mim_m3_1 W=20 L=25 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l17 lab=ccal}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l18 lab=vss}
T {10 pF stands in for the anode during calibration} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mpark L=0.9 W=112 nf=8 mult=1 ad=16.24 as=20.3 pd=114.32 ps=142.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 lab=pkd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=gl}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=anode}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 lab=vss}
T {four unit copies from gl: parks the anode at the level of in} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mpsw L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=pkd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 lab=gate_on}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l26 lab=vdd}
T {feeds the park follower only while gated off} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Mpsk L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l27 lab=pks}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 320 290 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l30 lab=vss}
T {4 uA, 1 uA a unit like the splitter at rest} 240 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Mpss L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=anode}
C {devices/lab_pin.sym} 580 260 0 0 {name=l32 lab=gate_off}
C {devices/lab_pin.sym} 620 290 0 1 {name=l33 lab=pks}
C {devices/lab_pin.sym} 620 260 0 1 {name=l34 lab=vss}
T {park sink switch} 540 305 0 0 0.2 0.2 {}
T {input followers} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mfs L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l36 lab=sense}
C {devices/lab_pin.sym} 20 490 0 1 {name=l37 lab=ins}
C {devices/lab_pin.sym} 20 520 0 1 {name=l38 lab=vdd}
T {lifts in by about 0.8 V for the lvt pair} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mfsi L=0.5 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 550 0 1 {name=l39 lab=ins}
C {devices/lab_pin.sym} 280 520 0 0 {name=l40 lab=pbs}
C {devices/lab_pin.sym} 320 490 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 1 {name=l42 lab=vdd}
T {20 uA follower bias} 240 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=Mfr L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 580 520 0 0 {name=l44 lab=vref}
C {devices/lab_pin.sym} 620 490 0 1 {name=l45 lab=refs}
C {devices/lab_pin.sym} 620 520 0 1 {name=l46 lab=vdd}
T {matches the sense follower} 540 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Mfri L=0.5 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l47 lab=refs}
C {devices/lab_pin.sym} 880 520 0 0 {name=l48 lab=pbs}
C {devices/lab_pin.sym} 920 490 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 520 0 1 {name=l50 lab=vdd}
T {20 uA follower bias} 840 565 0 0 0.2 0.2 {}
T {cascoded lvt gain stage} 0 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=Mp1 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 lab=c1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l52 lab=refs}
C {devices/lab_pin.sym} 20 810 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 20 780 0 1 {name=l54 lab=vss}
T {pair} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 780 0 0 {name=Mp2 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l55 lab=c2}
C {devices/lab_pin.sym} 280 780 0 0 {name=l56 lab=ins}
C {devices/lab_pin.sym} 320 810 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 320 780 0 1 {name=l58 lab=vss}
T {pair} 240 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 780 0 0 {name=Mc1 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l59 lab=d1}
C {devices/lab_pin.sym} 580 780 0 0 {name=l60 lab=vcas}
C {devices/lab_pin.sym} 620 810 0 1 {name=l61 lab=c1}
C {devices/lab_pin.sym} 620 780 0 1 {name=l62 lab=vss}
T {cascode raises the stage gain about tenfold} 540 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 780 0 0 {name=Mc2 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l63 lab=go}
C {devices/lab_pin.sym} 880 780 0 0 {name=l64 lab=vcas}
C {devices/lab_pin.sym} 920 810 0 1 {name=l65 lab=c2}
C {devices/lab_pin.sym} 920 780 0 1 {name=l66 lab=vss}
T {cascode} 840 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=Ml1 L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l67 lab=d1}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l68 lab=d1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l70 lab=vdd}
T {mirror load} 1140 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=Ml2 L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l71 lab=go}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l72 lab=d1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l74 lab=vdd}
T {mirror load} 1440 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=Mbal L=2 W=110 nf=4 mult=1 ad=15.95 as=23.925 pd=111.16 ps=166.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=lMbald lab=d1}
C {devices/lab_pin.sym} 1780 780 0 0 {name=lMbalg lab=nb}
C {devices/lab_pin.sym} 1820 810 0 1 {name=lMbals lab=vss}
C {devices/lab_pin.sym} 1820 780 0 1 {name=lMbalb lab=vss}
T {55 uA off the diode side: balances the 30 uA chain sink on go and the mirror's output conductance, so in rests at vref} 1740 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mtail L=2 W=600 nf=24 mult=1 ad=87 as=94.25 pd=606.96 ps=657.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l76 lab=nb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l78 lab=vss}
T {300 uA tail} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1040 0 0 {name=Cgo model=cap_mim_m3_1 W=20 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l79 lab=go}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l80 lab=vss}
T {dominant pole at go, 1.2 pF} 240 1085 0 0 0.2 0.2 {}
T {gate-line driver} 0 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1300 0 0 {name=Mdn L=0.5 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l81 lab=go}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l82 lab=go}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l83 lab=x}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l84 lab=vss}
T {level shift, one sixth of the up follower} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=Mdp L=0.35 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l85 lab=gop}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l86 lab=gop}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l87 lab=x}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l88 lab=x}
T {level shift, one sixth of the down follower} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mch L=2 W=60 nf=2 mult=1 ad=8.7 as=17.4 pd=60.58 ps=121.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l89 lab=gop}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l90 lab=nb}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l92 lab=vss}
T {30 uA chain sink} 540 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=Cac model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l93 lab=go}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l94 lab=gop}
T {carries fast edges from go to gop} 840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1300 0 0 {name=Mup L=0.5 W=144 nf=12 mult=1 ad=20.88 as=24.36 pd=147.48 ps=172.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l96 lab=go}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l97 lab=gl}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l98 lab=vss}
T {native follower pulls gl up, 12 fingers of 12 um} 1140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1300 0 0 {name=Mdown L=0.35 W=144 nf=12 mult=1 ad=20.88 as=24.36 pd=147.48 ps=172.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l100 lab=gop}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l101 lab=gl}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l102 lab=gl}
T {lvt follower pulls gl down; body at gl} 1440 1345 0 0 0.2 0.2 {}
T {wire loads} 0 1470 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1560 0 0 {name=Cwgo value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l103 lab=go}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l104 lab=vss}
T {estimated wire load} -60 1605 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1560 0 0 {name=Cwanode value=50f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l105 lab=anode}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l106 lab=vss}
T {estimated wire load} 240 1605 0 0 0.2 0.2 {}
T {overshoot pull-down on in} 0 1690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=Mr1 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=lMr1t lab=rt}
C {devices/lab_pin.sym} -20 1820 0 0 {name=lMr1g lab=refs}
C {devices/lab_pin.sym} 20 1850 0 1 {name=lMr1o lab=pdg}
C {devices/lab_pin.sym} 20 1820 0 1 {name=lMr1b lab=rt}
T {reference side on the lifted vref, right from the first nanosecond; wide for weak inversion and a sharp switch} -60 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1820 0 0 {name=Mr2 L=1 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 1 {name=lMr2t lab=rt}
C {devices/lab_pin.sym} 280 1820 0 0 {name=lMr2g lab=ins}
C {devices/lab_pin.sym} 320 1850 0 1 {name=lMr2o lab=rd2}
C {devices/lab_pin.sym} 320 1820 0 1 {name=lMr2b lab=rt}
T {sense side, 1.6 times wider: the output stays low until ins is about 15 mV above refs} 240 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=Mrt L=0.5 W=75 nf=10 mult=1 ad=10.875 as=13.05 pd=77.9 ps=93.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=lMrtt lab=vdd}
C {devices/lab_pin.sym} 580 1820 0 0 {name=lMrtg lab=pbs}
C {devices/lab_pin.sym} 620 1850 0 1 {name=lMrto lab=rt}
C {devices/lab_pin.sym} 620 1820 0 1 {name=lMrtb lab=vdd}
T {100 uA tail, so the output node swings in well under a nanosecond} 540 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=Mrd L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=lMrdt lab=rd2}
C {devices/lab_pin.sym} 880 1820 0 0 {name=lMrdg lab=rd2}
C {devices/lab_pin.sym} 920 1850 0 1 {name=lMrdo lab=vss}
C {devices/lab_pin.sym} 920 1820 0 1 {name=lMrdb lab=vss}
T {diode for the sense-side current} 840 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=Mrm L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=lMrmt lab=pdg}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=lMrmg lab=rd2}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=lMrmo lab=vss}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=lMrmb lab=vss}
T {pulls the output low while the sense side carries more} 1140 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=Mpd L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=lMpdt lab=in}
C {devices/lab_pin.sym} -20 2080 0 0 {name=lMpdg lab=pdg}
C {devices/lab_pin.sym} 20 2110 0 1 {name=lMpdo lab=vss}
C {devices/lab_pin.sym} 20 2080 0 1 {name=lMpdb lab=vss}
T {sinks up to a few mA from in while the output is high} -60 2125 0 0 0.2 0.2 {}
