* Homrex input-loop benches: the front end with the sense input brought out,
* and copies of the loop devices for the operating-point check

* for the loop gain A is steered with its reset held, so the dc point stays put;
* the transients alternate the banks as the drivers do

* Gear integration at reltol 1e-4: with trapezoidal steps, or with Gear at the
* default tolerance, the transient stalls at the clock source's edges (timestep
* too small on the vinj branch), although nothing here uses the clock.
.option method=gear reltol=1e-4

* anode: 10 pF in the shared sources, dc current for the loop gain, pulses set in the transients
ian anode 0 dc 0 pwl(0 0 200n 0)

* front end with the sense input brought out; a series source between in and sense
* injects the ac test signal and is a plain wire otherwise
xis anode in sense gl gate_on vref vcas pbs nb vdd vss input_stage
xsp in gl r0 r1 r2 r3 dump vss splitter
xst r0 r1 r2 r3 dump gl hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b pbs pinj nb vdd vss ncs nbs vreset steering
xi0 hold_a0 hold_b0 rst_a_n rst_b_n vreset vdd vss integrator
xi1 hold_a1 hold_b1 rst_a_n rst_b_n vreset vdd vss integrator
xi2 hold_a2 hold_b2 rst_a_n rst_b_n vreset vdd vss integrator
xi3 hold_a3 hold_b3 rst_a_n rst_b_n vreset vdd vss integrator
xdac in code0 code1 code2 code3 code4 code5 half dref vdd vss pedestal_dac
xb iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf in pinj pbs nb ncs nbs vref vcas dref vdd vss bias
vinj sense in dc 0 ac 1

* Copies of the loop devices outside the chip, for the operating-point check.
* Each is its schematic device, and each terminal follows the device's node
* through a unity buffer, so a copy carries its device's current and gives
* its vds and vdsat whether the stage is simulated from the schematic or from
* the extracted layout, where the devices are renumbered. The copies draw
* nothing from the chip.
.subckt loop_copies sense ins vref refs pbs vdd vss f1 f2 t1 t2 nb vcas o1a o1 n1 n2 go gl s1 gop
esense sense_copy 0 sense 0 1
eins ins_copy 0 ins 0 1
evref vref_copy 0 vref 0 1
erefs refs_copy 0 refs 0 1
epbs pbs_copy 0 pbs 0 1
evdd vdd_copy 0 vdd 0 1
evss vss_copy 0 vss 0 1
ef1 f1_copy 0 f1 0 1
ef2 f2_copy 0 f2 0 1
et1 t1_copy 0 t1 0 1
et2 t2_copy 0 t2 0 1
enb nb_copy 0 nb 0 1
evcas vcas_copy 0 vcas 0 1
eo1a o1a_copy 0 o1a 0 1
eo1 o1_copy 0 o1 0 1
en1 n1_copy 0 n1 0 1
en2 n2_copy 0 n2 0 1
ego go_copy 0 go 0 1
egl gl_copy 0 gl 0 1
es1 s1_copy 0 s1 0 1
egop gop_copy 0 gop 0 1
xmfs vss_copy sense_copy ins_copy ins_copy sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0
xmfsi ins_copy pbs_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0
xmfr vss_copy vref_copy refs_copy refs_copy sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0
xmfri refs_copy pbs_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0 nrs=0
xmp1 f1_copy refs_copy t1_copy vss_copy sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0
xmp2 f2_copy ins_copy t2_copy vss_copy sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0
xmt1 t1_copy nb_copy vss_copy vss_copy sky130_fd_pr__nfet_01v8 L=2 W=200 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 nrd=0 nrs=0
xmt2 t2_copy nb_copy vss_copy vss_copy sky130_fd_pr__nfet_01v8 L=2 W=200 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 nrd=0 nrs=0
xms1 f1_copy pbs_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=150 nf=12 ad=21.75 as=25.375 pd=153.48 ps=179.06 nrd=0 nrs=0
xms2 f2_copy pbs_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=150 nf=12 ad=21.75 as=25.375 pd=153.48 ps=179.06 nrd=0 nrs=0
xmk1 o1a_copy vcas_copy f1_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0
xmk2 go_copy vcas_copy f2_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0
xmnc1 o1_copy o1a_copy n1_copy vss_copy sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0
xmnc2 go_copy o1a_copy n2_copy vss_copy sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0
xmn1 n1_copy o1_copy vss_copy vss_copy sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0
xmn2 n2_copy o1_copy vss_copy vss_copy sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0
xmup vdd_copy go_copy gl_copy vss_copy sky130_fd_pr__nfet_03v3_nvt L=0.5 W=480 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.18 nrd=0 nrs=0
xmls vdd_copy go_copy s1_copy vss_copy sky130_fd_pr__nfet_03v3_nvt L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0
xmdp gop_copy gop_copy s1_copy s1_copy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0
xmch gop_copy nb_copy vss_copy vss_copy sky130_fd_pr__nfet_01v8 L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0
xmdown vss_copy gop_copy gl_copy gl_copy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=300 nf=24 ad=43.5 as=47.125 pd=306.96 ps=332.54 nrd=0 nrs=0
.ends
xcopy sense xis.ins vref xis.refs pbs vdd vss xis.f1 xis.f2 xis.t1 xis.t2 nb vcas xis.o1a xis.o1
+ xis.n1 xis.n2 xis.go gl xis.s1 xis.gop loop_copies

