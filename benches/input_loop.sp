Homrex front end: input loop gain at six operating points, and recovery of in after a pulse

* for the loop gain A is steered with its reset held, so the dc point stays put;
* the transient alternates the banks as the drivers do
.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc

* anode: 10 pF, operating current for the loop gain, 0.96 pC and 77 pC pulses in the transient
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
