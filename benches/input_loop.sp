Homrex front end: input loop gain at six operating points, and recovery of in after a pulse

* supply, reference and levels
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vgnd vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vrs vrs_s 0 1.35
rrs vrs_s vreset 10
vth vth_s 0 0.75
rth vth_s vthr 10

* next stages on the bias outputs and the held caps
xlib0 ib_cmp0 ib_cmp0 vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlib1 ib_cmp1 ib_cmp1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlib2 ib_cmp2 ib_cmp2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlib3 ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cla0 hold_a0 0 30f
cla1 hold_a1 0 30f
cla2 hold_a2 0 30f
cla3 hold_a3 0 30f
clb0 hold_b0 0 30f
clb1 hold_b1 0 30f
clb2 hold_b2 0 30f
clb3 hold_b3 0 30f

* logic through 50 ohm: pedestal code 32, gate open
vc0 c0s 0 0
rc0 c0s code0 50
vc1 c1s 0 0
rc1 c1s code1 50
vc2 c2s 0 0
rc2 c2s code2 50
vc3 c3s 0 0
rc3 c3s code3 50
vc4 c4s 0 0
rc4 c4s code4 50
vc5 c5s 0 {vdd}
rc5 c5s code5 50
vhf hfs 0 0
rhf hfs half 50
vgo gos 0 {vdd}
rgo gos gate_on 50

* banks: for the loop gain A integrates with its reset held, so the DC point stays put;
* the transient alternates as the drivers do, windows starting at 15 ns + 25 ns k
vsa sas 0 dc {vdd} pulse(0 {vdd} 15.3n 0.5n 0.5n 24.7n 50n)
rsa sas steer_a 50
vsb sbs 0 dc 0 pulse({vdd} 0 15.5n 0.5n 0.5n 24.3n 50n)
rsb sbs steer_b 50
vra ras 0 dc 0 pulse({vdd} 0 4.5n 0.5n 0.5n 13n 50n)
rra ras rst_a_n 50
vrb rbs 0 dc {vdd} pulse({vdd} 0 29.5n 0.5n 0.5n 13n 50n)
rrb rbs rst_b_n 50

* anode: 10 pF, operating current for the loop gain, 0.96 pC and 77 pC pulses in the transient
canode anode 0 10p
ian anode 0 dc 0 pwl(0 0 70n 0 72n 96u 80n 96u 82n 0 120n 0 122n 7.7m 130n 7.7m 132n 0)

* front end with the sense input brought out: a large L and C break the loop for ac only
xis anode in sense gl gate_on vref vcas pbs nb vdd vss input_stage
xsp in gl r0 r1 r2 r3 dump vss splitter
xst r0 r1 r2 r3 dump gl hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b pbs pinj nb vdd vss steering
xi0 hold_a0 hold_b0 rst_a_n rst_b_n vreset vdd vss integrator
xi1 hold_a1 hold_b1 rst_a_n rst_b_n vreset vdd vss integrator
xi2 hold_a2 hold_b2 rst_a_n rst_b_n vreset vdd vss integrator
xi3 hold_a3 hold_b3 rst_a_n rst_b_n vreset vdd vss integrator
xdac in code0 code1 code2 code3 code4 code5 half dref vdd vss pedestal_dac
xb iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf in pinj pbs nb vref vcas dref vdd vss bias
lbreak in sense 1e3
cbreak sense inj 1e3
vinj inj 0 dc 0 ac 1

.control
save in sense gl
let vsupply = @vsup[dc]
* anode currents that bring in 12.8, 32, 128, 512 and 2048 uA with the 12.8 uA pedestal
foreach ia 0 19.2e-6 115.2e-6 499.2e-6 2.0352e-3
  alter ian dc = $ia
  ac dec 20 1e5 1e10
  let tloop = -v(in)/v(sense)
  let mag = db(tloop)
  let ph = 180/pi*cph(tloop)
  meas ac fc when mag=0 fall=1
  meas ac pc find ph when mag=0 fall=1
  let phase_margin_deg = 180 + pc
  let crossover_mhz = fc / 1e6
  echo "loop at anode $ia A"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "crossover_mhz = $&crossover_mhz"
  destroy all
end

* calibration: anode gated off, the 10 pF MIM on in
alter ian dc = 0
alter vgo dc = 0
ac dec 20 1e5 1e10
let tloop = -v(in)/v(sense)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac fc when mag=0 fall=1
meas ac pc find ph when mag=0 fall=1
let phase_margin_deg = 180 + pc
let crossover_mhz = fc / 1e6
echo "loop in calibration"
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
destroy all

* transient with the loop closed: 0.96 pC in the window from 65 ns, 77 pC in the one from 115 ns
alter vgo dc = $&vsupply
alter lbreak = 1e-12
alter cbreak = 1e-18
tran 20p 145n
meas tran in_rest find v(in) at=64n
meas tran in_small find v(in) at=90n
meas tran in_large find v(in) at=140n
let in_recovery_uv = 1e6 * (in_small - in_rest)
echo "in_recovery_uv = $&in_recovery_uv"
let in_recovery_uv = 1e6 * (in_large - in_rest)
echo "in_recovery_uv = $&in_recovery_uv"
.endc
.end
