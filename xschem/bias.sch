v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=iref}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vreset}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vthr}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vpre}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=ib_cmp0}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ib_cmp1}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=ib_cmp2}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=ib_buf}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=in}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=pinj}
C {devices/iopin.sym} -400 640 0 0 {name=p16 lab=pbs}
C {devices/iopin.sym} -400 680 0 0 {name=p17 lab=nb}
C {devices/iopin.sym} -400 720 0 0 {name=p18 lab=ncs}
C {devices/iopin.sym} -400 760 0 0 {name=p19 lab=nbs}
C {devices/iopin.sym} -400 440 0 0 {name=p11 lab=vref}
C {devices/iopin.sym} -400 480 0 0 {name=p12 lab=vcas}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=dref}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p15 lab=vss}
T {reference} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA at 1 uA a square, so copies saturate at 0.1 V; its gate line nb is driven by the follower} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cnb model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 lab=vss}
T {5 pF on iref sets the dominant pole of the follower loop} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mpf L=2 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=nb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
T {feeds the PMOS diode} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mpd L=1 W=75 nf=10 mult=1 ad=10.875 as=13.05 pd=77.9 ps=93.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=pb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=vdd}
T {50 uA PMOS diode at L=1, so the gate line slews and settles well inside 100 ns} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cpb model=cap_mim_m3_1 W=20 L=12.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l16 lab=pb}
T {0.5 pF against switching kicks; more slows the start-up} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mpfs L=2 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l85 lab=pbs}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l88 lab=vss}
T {100 uA into the fast PMOS diode} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mpds L=0.5 W=75 nf=10 mult=1 ad=10.875 as=13.05 pd=77.9 ps=93.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l89 lab=pbs}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l90 lab=pbs}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l92 lab=vdd}
T {L=0.5 diode for the followers, tails and pull-ups whose exact current does not matter; settles in a few ns} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cpbs model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l94 lab=pbs}
T {1 pF against the steering kicks} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 0 0 0 {name=Mnbf L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l96 lab=iref}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l97 lab=nb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l98 lab=vss}
T {native follower drives the 20 pF of NMOS gates on nb, which left on iref would settle in over 100 ns; iref sits only about 0.1 V above nb} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mnbd L=2 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l99 lab=nb}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l100 lab=nb}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l102 lab=vss}
T {50 uA diode load for the follower, low impedance on nb} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mnbc L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l103 lab=iref}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l104 lab=iref}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l105 lab=nb}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l106 lab=vss}
T {clamp: holds iref one Vgs above nb while vdd is still low, off once the follower runs} 2940 45 0 0 0.2 0.2 {}
T {standing sink on in} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mstand L=2 W=16 nf=2 mult=64 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=sc}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=nbs}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {512 uA in 64 copies of the 8 uA pair that the injection references copy, 4 uA a splitter unit; its drain sits under a cascode} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=Cpinj model=cap_mim_m3_1 W=20 L=12.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 290 0 1 {name=l30 lab=pinj}
T {0.5 pF on the range-side injection gate line, beside about 2 pF of source gates} 840 305 0 0 0.2 0.2 {}
T {currents out} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mo0 L=1 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=ib_cmp0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l34 lab=vdd}
T {10 uA} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mo1 L=1 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 550 0 1 {name=l35 lab=ib_cmp1}
C {devices/lab_pin.sym} 280 520 0 0 {name=l36 lab=pb}
C {devices/lab_pin.sym} 320 490 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 1 {name=l38 lab=vdd}
T {10 uA} 240 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=Mo2 L=1 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l39 lab=ib_cmp2}
C {devices/lab_pin.sym} 580 520 0 0 {name=l40 lab=pb}
C {devices/lab_pin.sym} 620 490 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 520 0 1 {name=l42 lab=vdd}
T {10 uA} 540 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Mo3 L=1 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l43 lab=ib_buf}
C {devices/lab_pin.sym} 880 520 0 0 {name=l44 lab=pb}
C {devices/lab_pin.sym} 920 490 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 920 520 0 1 {name=l46 lab=vdd}
T {10 uA} 840 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=Mo4 L=1 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l47 lab=dref}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l48 lab=pb}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l50 lab=vdd}
T {10 uA} 1140 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=Mo5 L=1 W=60 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l51 lab=vref}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l54 lab=vdd}
T {40 uA, so vref settles in about 30 ns} 1440 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mo6 L=2 W=40 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l55 lab=vcas}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l58 lab=vss}
T {20 uA through Rcas and the Mcas diode, so vcas settles within about 40 ns of the supply ramp} -60 825 0 0 0.2 0.2 {}
T {levels} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=Rvref W=0.69 L=11.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l59 lab=vref}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l61 lab=vss}
T {about 5.5 kohm at 40 uA, vref near 0.22 V} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1040 0 0 {name=Cvref model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l62 lab=vref}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l63 lab=vss}
T {5 pF: kT/C noise does not depend on the resistor} 240 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=Mcas L=0.5 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l64 lab=vcr}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l66 lab=vcas}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l67 lab=vdd}
T {same current density as the input stage's PMOS cascodes, so their sources sit one Rcas drop below vdd} 540 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1040 0 0 {name=Rcas W=0.69 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l69 lab=vcr}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l70 lab=vss}
T {about 12.5 kohm: 0.25 V across the fold sources at 20 uA} 840 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1040 0 0 {name=Ccas model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l72 lab=vcas}
T {1 pF to vdd, since vcas is referred to vdd} 1140 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1040 0 0 {name=Rpre1 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l73 lab=vreset}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l74 lab=vpre}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l75 lab=vss}
T {about 50 kohm, vpre halfway between vreset and vthr} 1440 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=Rpre2 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l76 lab=vpre}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l77 lab=vthr}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l78 lab=vss}
T {about 50 kohm} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=Cpre model=cap_mim_m3_1 W=30 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l79 lab=vpre}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l80 lab=vss}
T {3 pF} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=Cres model=cap_mim_m3_1 W=50 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l81 lab=vreset}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l82 lab=vss}
T {10 pF: a reset draws 0.6 pC} 540 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=Cthr model=cap_mim_m3_1 W=50 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l83 lab=vthr}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l84 lab=vss}
T {10 pF} 840 1345 0 0 0.2 0.2 {}
T {standing-sink cascode: in cannot kick nb through the sink, and the sink no longer follows in} 0 3200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=Mscas L=0.5 W=12 nf=2 mult=64 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {64 fingers of 8 uA, 12 um each for a low Vdsat; the copies in the injection references see the same drain voltage} -60 3450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3370 0 1 {name=lsc1 lab=in}
C {devices/lab_pin.sym} -20 3400 0 0 {name=lsc2 lab=ncs}
C {devices/lab_pin.sym} 20 3430 0 1 {name=lsc3 lab=sc}
C {devices/lab_pin.sym} 20 3400 0 1 {name=lsc4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 3400 0 0 {name=Mncp L=1 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode-line current from pb, as the comparator bias outputs} 200 3450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 3430 0 1 {name=lsc5 lab=ncs}
C {devices/lab_pin.sym} 240 3400 0 0 {name=lsc6 lab=pb}
C {devices/lab_pin.sym} 280 3370 0 1 {name=lsc7 lab=vdd}
C {devices/lab_pin.sym} 280 3400 0 1 {name=lsc8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3400 0 0 {name=Mncd L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long diode sets ncs so the sink pair and its cascode both keep about 40 mV of margin with in at 0.24 V} 460 3450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 3370 0 1 {name=lsc9 lab=ncs}
C {devices/lab_pin.sym} 500 3400 0 0 {name=lsc10 lab=ncs}
C {devices/lab_pin.sym} 540 3430 0 1 {name=lsc11 lab=vss}
C {devices/lab_pin.sym} 540 3400 0 1 {name=lsc12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3400 0 0 {name=Cncs model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
T {1 pF holds the cascode line} 720 3450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 3370 0 1 {name=lsc13 lab=ncs}
C {devices/lab_pin.sym} 780 3430 0 1 {name=lsc14 lab=vss}
T {sink gate line: its own follower from iref, so kicks on nb from other mirrors do not move the 512 uA sink} 0 3700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3900 0 0 {name=Mnbsf L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {native follower, a copy of Mnbf} -60 3950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3870 0 1 {name=lnbs1 lab=vdd}
C {devices/lab_pin.sym} -20 3900 0 0 {name=lnbs2 lab=iref}
C {devices/lab_pin.sym} 20 3930 0 1 {name=lnbs3 lab=nbs}
C {devices/lab_pin.sym} 20 3900 0 1 {name=lnbs4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 3900 0 0 {name=Mnbsd L=2 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode load, a copy of Mnbd: nbs sits at the level of nb} 200 3950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 3870 0 1 {name=lnbs5 lab=nbs}
C {devices/lab_pin.sym} 240 3900 0 0 {name=lnbs6 lab=nbs}
C {devices/lab_pin.sym} 280 3930 0 1 {name=lnbs7 lab=vss}
C {devices/lab_pin.sym} 280 3900 0 1 {name=lnbs8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3900 0 0 {name=Cnbs model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF filters what the sink and reference gates still couple in} 460 3950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 3870 0 1 {name=lnbs9 lab=nbs}
C {devices/lab_pin.sym} 520 3930 0 1 {name=lnbs10 lab=vss}
