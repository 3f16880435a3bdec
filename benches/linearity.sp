Homrex front end: range-0 linearity over twelve charges on both banks
.include $ROOT/spice/frontend.spice

.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc

* anode: photomultiplier sink with 10 pF; windows 0 to 3 only settle the start,
* since the injection references take about 100 ns to settle from the dc state
ianode anode 0 pwl(0 0
+ 145n 0 147n 8e-06 155n 8e-06 157n 0
+ 170n 0 172n 1.6e-05 180n 1.6e-05 182n 0
+ 195n 0 197n 2.4e-05 205n 2.4e-05 207n 0
+ 220n 0 222n 3.2e-05 230n 3.2e-05 232n 0
+ 245n 0 247n 4e-05 255n 4e-05 257n 0
+ 270n 0 272n 4.8e-05 280n 4.8e-05 282n 0
+ 295n 0 297n 5.6e-05 305n 5.6e-05 307n 0
+ 320n 0 322n 6.4e-05 330n 6.4e-05 332n 0
+ 345n 0 347n 7.2e-05 355n 7.2e-05 357n 0
+ 370n 0 372n 8e-05 380n 8e-05 382n 0
+ 395n 0 397n 8.8e-05 405n 8.8e-05 407n 0)

xfe anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss frontend

.control
* KLU: the same figures as Sparse 1.3 in two thirds of the time
option klu
save hold_a0 hold_b0
* 0.1 ns steps: the deviation moves by 0.03 mV against 20 ps (tt)
tran 0.1n 427n
echo "# charge_pc drop_v" > linearity.dat
meas tran h1 find v(hold_a0) at=150n
let d1 = 1.35 - h1
echo "0 $&d1" >> linearity.dat
meas tran h2 find v(hold_b0) at=175n
let d2 = 1.35 - h2
echo "0.08 $&d2" >> linearity.dat
meas tran h3 find v(hold_a0) at=200n
let d3 = 1.35 - h3
echo "0.16 $&d3" >> linearity.dat
meas tran h4 find v(hold_b0) at=225n
let d4 = 1.35 - h4
echo "0.24 $&d4" >> linearity.dat
meas tran h5 find v(hold_a0) at=250n
let d5 = 1.35 - h5
echo "0.32 $&d5" >> linearity.dat
meas tran h6 find v(hold_b0) at=275n
let d6 = 1.35 - h6
echo "0.4 $&d6" >> linearity.dat
meas tran h7 find v(hold_a0) at=300n
let d7 = 1.35 - h7
echo "0.48 $&d7" >> linearity.dat
meas tran h8 find v(hold_b0) at=325n
let d8 = 1.35 - h8
echo "0.56 $&d8" >> linearity.dat
meas tran h9 find v(hold_a0) at=350n
let d9 = 1.35 - h9
echo "0.64 $&d9" >> linearity.dat
meas tran h10 find v(hold_b0) at=375n
let d10 = 1.35 - h10
echo "0.72 $&d10" >> linearity.dat
meas tran h11 find v(hold_a0) at=400n
let d11 = 1.35 - h11
echo "0.8 $&d11" >> linearity.dat
meas tran h12 find v(hold_b0) at=425n
let d12 = 1.35 - h12
echo "0.88 $&d12" >> linearity.dat
.endc
.end
