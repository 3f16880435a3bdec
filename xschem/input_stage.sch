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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_on}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=gate_off}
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
T {anode park during calibration} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mpark L=0.15 W=800 nf=40 mult=1 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=gk}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=anode}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=vss}
T {wide and short, for 7.7 mA near the level of in; drain on vdd, gate gk switched} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=Rpk W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l23 lab=gl}
C {devices/lab_pin.sym} 300 290 0 1 {name=l24 lab=gp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l25 lab=vss}
T {about 10 kohm: gp follows gl within 100 ns but not during a pulse} 240 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=Cpk model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 1 {name=l26 lab=gp}
C {devices/lab_pin.sym} 600 290 0 1 {name=l27 lab=vss}
T {5 pF, four times the park gate, holds gp while the anode swings} 540 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=Mpg L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l28 lab=gk}
C {devices/lab_pin.sym} 880 260 0 0 {name=l29 lab=gate_off}
C {devices/lab_pin.sym} 920 290 0 1 {name=l30 lab=gp}
C {devices/lab_pin.sym} 920 260 0 1 {name=l31 lab=vss}
T {with Mpgp, gives the park gate gp only while gated off; 16 um, small against Rpk, so gk stays on Cpk} 840 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=Mpgp L=0.15 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l204 lab=gk}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l205 lab=gate_on}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l206 lab=gp}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l207 lab=vdd}
T {pfet half of the pass: at ss_cold the nfet's source sits near 0.9 V and it is barely on; a 77 pC pulse in calibration takes the anode 207 mV below in with the nfet alone, 196 mV with both} 2040 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=Mgd L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l200 lab=gk}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l201 lab=gate_on}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l203 lab=vss}
T {turns the park off while gated on, so it adds no current to the anode then; 4 um empties the park gate within 2 ns of gate_on rising (scratch run at tt)} 1740 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Mpss L=0.15 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l32 lab=anode}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l33 lab=gate_off}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l34 lab=pks}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l35 lab=vss}
T {rest sink switch, wide so that it drops little of the anode's 0.24 V} 1140 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 260 0 0 {name=Rps W=5 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l36 lab=pks}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l38 lab=vss}
T {sets the park's rest current so that its Vgs matches the units' at tt: the anode rests 0.9 mV from in there, 24 mV below it at ss_cold and 22 mV above at ff_hot} 1440 305 0 0 0.2 0.2 {}
T {input followers} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mfs L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=ins}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=sense}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l42 lab=ins}
T {lifts in by about 0.7 V for the lvt pair; body at source for a gain near 0.9} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mfsi L=0.5 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l44 lab=pbs}
C {devices/lab_pin.sym} 320 550 0 1 {name=l45 lab=ins}
C {devices/lab_pin.sym} 320 520 0 1 {name=l46 lab=vdd}
T {20 uA follower bias} 240 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=Mfr L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l47 lab=refs}
C {devices/lab_pin.sym} 580 520 0 0 {name=l48 lab=vref}
C {devices/lab_pin.sym} 620 550 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l50 lab=refs}
T {matches the sense follower} 540 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=Mfri L=0.5 W=15 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 880 520 0 0 {name=l52 lab=pbs}
C {devices/lab_pin.sym} 920 550 0 1 {name=l53 lab=refs}
C {devices/lab_pin.sym} 920 520 0 1 {name=l54 lab=vdd}
T {20 uA follower bias} 840 565 0 0 0.2 0.2 {}
T {folded-cascode lvt gain stage} 0 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=Mp1 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l55 lab=f1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=refs}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=t1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l58 lab=vss}
T {pair, 100 uA a side, 2 mS before degeneration} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 780 0 0 {name=Mp2 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l59 lab=f2}
C {devices/lab_pin.sym} 280 780 0 0 {name=l60 lab=ins}
C {devices/lab_pin.sym} 320 810 0 1 {name=l61 lab=t2}
C {devices/lab_pin.sym} 320 780 0 1 {name=l62 lab=vss}
T {pair} 240 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Mt1 L=2 W=200 nf=8 mult=1 ad=29 as=36.25 pd=202.32 ps=252.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l63 lab=t1}
C {devices/lab_pin.sym} 580 780 0 0 {name=l64 lab=nb}
C {devices/lab_pin.sym} 620 810 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l66 lab=vss}
T {100 uA tail, one a side so Rd can degenerate the pair} 540 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Mt2 L=2 W=200 nf=8 mult=1 ad=29 as=36.25 pd=202.32 ps=252.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l67 lab=t2}
C {devices/lab_pin.sym} 880 780 0 0 {name=l68 lab=nb}
C {devices/lab_pin.sym} 920 810 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l70 lab=vss}
T {100 uA tail} 840 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=Rd W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l71 lab=t1}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l72 lab=t2}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l73 lab=vss}
T {about 1 kohm halves the gm, so a small Cgo sets the crossover and go slews faster} 1140 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=Ms1 L=0.5 W=150 nf=12 mult=1 ad=21.75 as=25.375 pd=153.48 ps=179.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l75 lab=pbs}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l76 lab=f1}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l77 lab=vdd}
T {180 uA fold source: each side can drive 180 uA into go} 1440 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=Ms2 L=0.5 W=150 nf=12 mult=1 ad=21.75 as=25.375 pd=153.48 ps=179.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l79 lab=pbs}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l80 lab=f2}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l81 lab=vdd}
T {180 uA fold source} 1740 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mk1 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l82 lab=f1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l83 lab=vcas}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l84 lab=o1a}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l85 lab=vdd}
T {cascode on vcas; L=0.5 holds f1 level with f2} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=Mk2 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l86 lab=f2}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l87 lab=vcas}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l88 lab=go}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l89 lab=vdd}
T {cascode on vcas} 240 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=Rn W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l90 lab=o1a}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l91 lab=o1}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l92 lab=vss}
T {about 2.7 kohm: at least 0.2 V across Mn1 and Mn2 in the wide-swing mirror} 540 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=Mnc1 L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l93 lab=o1}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l94 lab=o1a}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l95 lab=n1}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l96 lab=vss}
T {mirror cascode} 840 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=Mnc2 L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l97 lab=go}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l98 lab=o1a}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l99 lab=n2}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l100 lab=vss}
T {mirror cascode: Mn2 sees the Vds of Mn1, so the stage has no systematic offset} 1140 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=Mn1 L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l101 lab=n1}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l102 lab=o1}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l104 lab=vss}
T {mirror, 80 uA} 1440 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=Mn2 L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l105 lab=n2}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l106 lab=o1}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l108 lab=vss}
T {mirror, 80 uA} 1740 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1040 0 0 {name=Cgo model=cap_mim_m3_1 W=20 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l109 lab=go}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l110 lab=vss}
T {dominant pole: 1.6 pF for a 36 MHz crossover} 2040 1085 0 0 0.2 0.2 {}
T {gate-line driver} 0 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1300 0 0 {name=Mup L=0.5 W=480 nf=40 mult=1 ad=69.6 as=73.08 pd=491.6 ps=516.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l112 lab=go}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l113 lab=gl}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l114 lab=vss}
T {native follower pulls gl up, 1 uA/um at rest} -60 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=Mdown L=0.35 W=300 nf=24 mult=1 ad=43.5 as=47.125 pd=306.96 ps=332.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l115 lab=gl}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l116 lab=gop}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l118 lab=gl}
T {lvt follower pulls gl down, 5 times Mdp; body at gl} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1300 0 0 {name=Mls L=0.5 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l120 lab=go}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l121 lab=s1}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l122 lab=vss}
T {Mup/20 at 40 uA, the density of Mup at 800 uA} 540 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=Mdp L=0.35 W=60 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l123 lab=s1}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l124 lab=gop}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l125 lab=gop}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l126 lab=s1}
T {same Vsg as Mdown: sets the rest current, about 480 uA, in both followers} 840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mch L=2 W=80 nf=4 mult=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l127 lab=gop}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l128 lab=nb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l130 lab=vss}
T {40 uA chain sink} 1140 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=Cac model=cap_mim_m3_1 W=20 L=75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l131 lab=go}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l132 lab=gop}
T {3 pF carries fast go edges to the pull-down gate} 1440 1345 0 0 0.2 0.2 {}
