Homrex front end: gain of the four ranges and range-node headroom at 77 pC
.include $ROOT/spice/frontend.spice

.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc

* anode: photomultiplier sink with 10 pF, 10 ns pulses with 2 ns edges, 5 ns into a window
ianode anode 0 pwl(0 0
+ 45n 0 47n 2.5e-05 55n 2.5e-05 57n 0
+ 70n 0 72n 7e-05 80n 7e-05 82n 0
+ 95n 0 97n 0.0002 105n 0.0002 107n 0
+ 120n 0 122n 0.00038 130n 0.00038 132n 0
+ 145n 0 147n 0.0009 155n 0.0009 157n 0
+ 170n 0 172n 0.0016 180n 0.0016 182n 0
+ 195n 0 197n 0.0035 205n 0.0035 207n 0
+ 245n 0 247n 0.0065 255n 0.0065 257n 0
+ 295n 0 297n 0.0077 305n 0.0077 307n 0)

xfe anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss frontend

.control
save hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3 xfe.in xfe.r0 xfe.r1 xfe.r2 xfe.r3
tran 20p 315n
* each window is read while held, 10 ns after it ends
echo "# range charge_pc drop_v" > gain.dat
meas tran h1 find v(hold_b0) at=75n
let d1 = 1.35 - h1
echo "0 0.25 $&d1" >> gain.dat
meas tran h2 find v(hold_a0) at=100n
let d2 = 1.35 - h2
echo "0 0.7 $&d2" >> gain.dat
meas tran h3 find v(hold_b1) at=125n
let d3 = 1.35 - h3
echo "1 2 $&d3" >> gain.dat
meas tran h4 find v(hold_a1) at=150n
let d4 = 1.35 - h4
echo "1 3.8 $&d4" >> gain.dat
meas tran h5 find v(hold_b2) at=175n
let d5 = 1.35 - h5
echo "2 9 $&d5" >> gain.dat
meas tran h6 find v(hold_a2) at=200n
let d6 = 1.35 - h6
echo "2 16 $&d6" >> gain.dat
meas tran h7 find v(hold_b3) at=225n
let d7 = 1.35 - h7
echo "3 35 $&d7" >> gain.dat
meas tran h9 find v(hold_b3) at=275n
let d9 = 1.35 - h9
echo "3 65 $&d9" >> gain.dat
* range nodes against in over the 77 pC window
let hr0 = v(xfe.r0) - v(xfe.in)
meas tran hmin0 min hr0 from=290n to=315n
let r0_headroom_mv = 1000 * hmin0
echo "r0_headroom_mv = $&r0_headroom_mv"
let hr1 = v(xfe.r1) - v(xfe.in)
meas tran hmin1 min hr1 from=290n to=315n
let r1_headroom_mv = 1000 * hmin1
echo "r1_headroom_mv = $&r1_headroom_mv"
let hr2 = v(xfe.r2) - v(xfe.in)
meas tran hmin2 min hr2 from=290n to=315n
let r2_headroom_mv = 1000 * hmin2
echo "r2_headroom_mv = $&r2_headroom_mv"
let hr3 = v(xfe.r3) - v(xfe.in)
meas tran hmin3 min hr3 from=290n to=315n
let r3_headroom_mv = 1000 * hmin3
echo "r3_headroom_mv = $&r3_headroom_mv"
.endc
.end
