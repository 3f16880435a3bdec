Homrex front end: gain of each range on both banks, held-node capacitance, injection tracking and headroom at 77 pC
.include $ROOT/spice/frontend.spice

.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc

* Windows 0 to 3 settle, since the injection references take about 100 ns to
* settle from the dc state. Then three charges a range on each bank, ascending,
* so that no range is read in the window after it overflowed, and 77 pC last
* for the headroom.
ianode anode 0 pwl(0 0
+ 120n 0 122n 2e-05 130n 2e-05 132n 0
+ 145n 0 147n 2e-05 155n 2e-05 157n 0
+ 170n 0 172n 4.8e-05 180n 4.8e-05 182n 0
+ 195n 0 197n 4.8e-05 205n 4.8e-05 207n 0
+ 220n 0 222n 7.6e-05 230n 7.6e-05 232n 0
+ 245n 0 247n 7.6e-05 255n 7.6e-05 257n 0
+ 270n 0 272n 0.000175 280n 0.000175 282n 0
+ 295n 0 297n 0.000175 305n 0.000175 307n 0
+ 320n 0 322n 0.00029 330n 0.00029 332n 0
+ 345n 0 347n 0.00029 355n 0.00029 357n 0
+ 370n 0 372n 0.0004 380n 0.0004 382n 0
+ 395n 0 397n 0.0004 405n 0.0004 407n 0
+ 420n 0 422n 0.0008 430n 0.0008 432n 0
+ 445n 0 447n 0.0008 455n 0.0008 457n 0
+ 470n 0 472n 0.00125 480n 0.00125 482n 0
+ 495n 0 497n 0.00125 505n 0.00125 507n 0
+ 520n 0 522n 0.0017 530n 0.0017 532n 0
+ 545n 0 547n 0.0017 555n 0.0017 557n 0
+ 570n 0 572n 0.0033 580n 0.0033 582n 0
+ 595n 0 597n 0.0033 605n 0.0033 607n 0
+ 620n 0 622n 0.0051 630n 0.0051 632n 0
+ 645n 0 647n 0.0051 655n 0.0051 657n 0
+ 670n 0 672n 0.0069 680n 0.0069 682n 0
+ 695n 0 697n 0.0069 705n 0.0069 707n 0
+ 720n 0 722n 0.0077 730n 0.0077 732n 0)

xfe anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss frontend

* Saturation probes: a unit outside the chip copies the gate, source and
* drain voltages of a range-0, range-1 and range-2 unit, so it carries a
* unit's current and its Vdsat can be read whether the array is drawn or not.
* Its gate is a real unit gate on gl; source and drain come from followers.
.subckt unit_probe g s d
esrc sp 0 s 0 1
edrn dp 0 d 0 1
xu dp g sp 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
.ends
xprobe0 xfe.gl xfe.in xfe.r0 unit_probe
xprobe1 xfe.gl xfe.in xfe.r1 unit_probe
xprobe2 xfe.gl xfe.in xfe.r2 unit_probe

.control
* KLU: the same figures as Sparse 1.3 in two thirds of the time
option klu
save xfe.xb.sc xfe.vref hold_a0 hold_a1 hold_a2
save hold_a3 hold_b0 hold_b1 hold_b2
save hold_b3 xfe.in xfe.r0 xfe.r1
save xfe.r2 xfe.r3 xfe.xst.xref xfe.xst.xhold
save xfe.xst.pqa xfe.xst.pqb xfe.xst.pqon @m.xfe.xb.xmstand.msky130_fd_pr__nfet_01v8[id]
save @m.xfe.xst.xmca0.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmcb0.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmqa0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfe.xst.xmqb0.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xfe.xst.xmca1.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmcb1.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmqa1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfe.xst.xmqb1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xfe.xst.xmca2.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmcb2.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmqa2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfe.xst.xmqb2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xfe.xst.xmca3.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmcb3.msky130_fd_pr__nfet_01v8[id] @m.xfe.xst.xmqa3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfe.xst.xmqb3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xfe.xst.xmjh0.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjh0.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjh0.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xst.xmjh1.msky130_fd_pr__pfet_01v8[id]
save @m.xfe.xst.xmjh1.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjh1.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xst.xmjh2.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjh2.msky130_fd_pr__pfet_01v8[vds]
save @m.xfe.xst.xmjh2.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xst.xmjh3.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjh3.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjh3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfe.xst.xmjr0.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjr0.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjr0.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xst.xmjr1.msky130_fd_pr__pfet_01v8[id]
save @m.xfe.xst.xmjr1.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjr1.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xst.xmjr2.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjr2.msky130_fd_pr__pfet_01v8[vds]
save @m.xfe.xst.xmjr2.msky130_fd_pr__pfet_01v8[vdsat] @m.xfe.xst.xmjr3.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjr3.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjr3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xfe.xst.xmjrd.msky130_fd_pr__pfet_01v8[id] @m.xfe.xst.xmjrd.msky130_fd_pr__pfet_01v8[vds] @m.xfe.xst.xmjrd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xprobe0.xu.msky130_fd_pr__nfet_01v8[vds] @m.xprobe0.xu.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe1.xu.msky130_fd_pr__nfet_01v8[vds]
save @m.xprobe1.xu.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe2.xu.msky130_fd_pr__nfet_01v8[vds] @m.xprobe2.xu.msky130_fd_pr__nfet_01v8[vdsat]
* 0.2 ns steps: the ratios move by 0.03% against 50 ps, at half the run time
tran 0.2n 740n

* Operating point at rest, before window 0: in regulated near vref (the loop
* keeps an offset of up to about 35 mV over the corners), the injection references
* at the standing sink's drain voltage, and the bank-B cascode line at its on level, since bank B
* is the one steered from t = 0.
meas tran vin avg v(xfe.in) from=5n to=14n
meas tran vloop avg v(xfe.vref) from=5n to=14n
meas tran vref avg v(xfe.xst.xref) from=5n to=14n
meas tran vhold avg v(xfe.xst.xhold) from=5n to=14n
meas tran vqb avg v(xfe.xst.pqb) from=5n to=14n
meas tran vqon avg v(xfe.xst.pqon) from=5n to=14n
meas tran vsink avg v(xfe.xb.sc) from=5n to=14n
* the injection references must sit at the standing sink's drain voltage
let bias_ok = (abs(vin - vloop) lt 0.05) and (abs(vref - vsink) lt 0.01) and (abs(vhold - vsink) lt 0.01) and (abs(vqb - vqon) lt 0.02)
if bias_ok = 0
  echo "gain: input loop or injection bias not at its operating point, no margins printed"
end

* slopes: each window read on its own range while held, 10 ns after it ends
echo "# range bank charge_pc drop_v" > gain.dat
meas tran h4 find v(hold_a0) at=150n
let d4 = 1.35 - h4
echo "0 0 0.2 $&d4" >> gain.dat
meas tran h5 find v(hold_b0) at=175n
let d5 = 1.35 - h5
echo "0 1 0.2 $&d5" >> gain.dat
meas tran h6 find v(hold_a0) at=200n
let d6 = 1.35 - h6
echo "0 0 0.48 $&d6" >> gain.dat
meas tran h7 find v(hold_b0) at=225n
let d7 = 1.35 - h7
echo "0 1 0.48 $&d7" >> gain.dat
meas tran h8 find v(hold_a0) at=250n
let d8 = 1.35 - h8
echo "0 0 0.76 $&d8" >> gain.dat
meas tran h9 find v(hold_b0) at=275n
let d9 = 1.35 - h9
echo "0 1 0.76 $&d9" >> gain.dat
meas tran h10 find v(hold_a1) at=300n
let d10 = 1.35 - h10
echo "1 0 1.75 $&d10" >> gain.dat
meas tran h11 find v(hold_b1) at=325n
let d11 = 1.35 - h11
echo "1 1 1.75 $&d11" >> gain.dat
meas tran h12 find v(hold_a1) at=350n
let d12 = 1.35 - h12
echo "1 0 2.9 $&d12" >> gain.dat
meas tran h13 find v(hold_b1) at=375n
let d13 = 1.35 - h13
echo "1 1 2.9 $&d13" >> gain.dat
meas tran h14 find v(hold_a1) at=400n
let d14 = 1.35 - h14
echo "1 0 4 $&d14" >> gain.dat
meas tran h15 find v(hold_b1) at=425n
let d15 = 1.35 - h15
echo "1 1 4 $&d15" >> gain.dat
meas tran h16 find v(hold_a2) at=450n
let d16 = 1.35 - h16
echo "2 0 8 $&d16" >> gain.dat
meas tran h17 find v(hold_b2) at=475n
let d17 = 1.35 - h17
echo "2 1 8 $&d17" >> gain.dat
meas tran h18 find v(hold_a2) at=500n
let d18 = 1.35 - h18
echo "2 0 12.5 $&d18" >> gain.dat
meas tran h19 find v(hold_b2) at=525n
let d19 = 1.35 - h19
echo "2 1 12.5 $&d19" >> gain.dat
meas tran h20 find v(hold_a2) at=550n
let d20 = 1.35 - h20
echo "2 0 17 $&d20" >> gain.dat
meas tran h21 find v(hold_b2) at=575n
let d21 = 1.35 - h21
echo "2 1 17 $&d21" >> gain.dat
meas tran h22 find v(hold_a3) at=600n
let d22 = 1.35 - h22
echo "3 0 33 $&d22" >> gain.dat
meas tran h23 find v(hold_b3) at=625n
let d23 = 1.35 - h23
echo "3 1 33 $&d23" >> gain.dat
meas tran h24 find v(hold_a3) at=650n
let d24 = 1.35 - h24
echo "3 0 51 $&d24" >> gain.dat
meas tran h25 find v(hold_b3) at=675n
let d25 = 1.35 - h25
echo "3 1 51 $&d25" >> gain.dat
meas tran h26 find v(hold_a3) at=700n
let d26 = 1.35 - h26
echo "3 0 69 $&d26" >> gain.dat
meas tran h27 find v(hold_b3) at=725n
let d27 = 1.35 - h27
echo "3 1 69 $&d27" >> gain.dat

* held-node capacitance from a charge balance over the largest charge of each
* range: cascode drain current less the injection, from reset release to the read
let net_a0 = @m.xfe.xst.xmca0.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqa0.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_a0 integ net_a0 from=215n to=250n
meas tran v0_a0 find v(hold_a0) at=215n
let hold_cap_pf_a0 = 1e12 * q_a0 / (v0_a0 - h8)
echo "hold_cap_pf_a0 = $&hold_cap_pf_a0"
let net_b0 = @m.xfe.xst.xmcb0.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqb0.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_b0 integ net_b0 from=240n to=275n
meas tran v0_b0 find v(hold_b0) at=240n
let hold_cap_pf_b0 = 1e12 * q_b0 / (v0_b0 - h9)
echo "hold_cap_pf_b0 = $&hold_cap_pf_b0"
let net_a1 = @m.xfe.xst.xmca1.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqa1.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_a1 integ net_a1 from=365n to=400n
meas tran v0_a1 find v(hold_a1) at=365n
let hold_cap_pf_a1 = 1e12 * q_a1 / (v0_a1 - h14)
echo "hold_cap_pf_a1 = $&hold_cap_pf_a1"
let net_b1 = @m.xfe.xst.xmcb1.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqb1.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_b1 integ net_b1 from=390n to=425n
meas tran v0_b1 find v(hold_b1) at=390n
let hold_cap_pf_b1 = 1e12 * q_b1 / (v0_b1 - h15)
echo "hold_cap_pf_b1 = $&hold_cap_pf_b1"
let net_a2 = @m.xfe.xst.xmca2.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqa2.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_a2 integ net_a2 from=515n to=550n
meas tran v0_a2 find v(hold_a2) at=515n
let hold_cap_pf_a2 = 1e12 * q_a2 / (v0_a2 - h20)
echo "hold_cap_pf_a2 = $&hold_cap_pf_a2"
let net_b2 = @m.xfe.xst.xmcb2.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqb2.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_b2 integ net_b2 from=540n to=575n
meas tran v0_b2 find v(hold_b2) at=540n
let hold_cap_pf_b2 = 1e12 * q_b2 / (v0_b2 - h21)
echo "hold_cap_pf_b2 = $&hold_cap_pf_b2"
let net_a3 = @m.xfe.xst.xmca3.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqa3.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_a3 integ net_a3 from=665n to=700n
meas tran v0_a3 find v(hold_a3) at=665n
let hold_cap_pf_a3 = 1e12 * q_a3 / (v0_a3 - h26)
echo "hold_cap_pf_a3 = $&hold_cap_pf_a3"
let net_b3 = @m.xfe.xst.xmcb3.msky130_fd_pr__nfet_01v8[id] - @m.xfe.xst.xmqb3.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran q_b3 integ net_b3 from=690n to=725n
meas tran v0_b3 find v(hold_b3) at=690n
let hold_cap_pf_b3 = 1e12 * q_b3 / (v0_b3 - h27)
echo "hold_cap_pf_b3 = $&hold_cap_pf_b3"
let caps = vector(8)
let caps[0] = hold_cap_pf_a0
let caps[1] = hold_cap_pf_b0
let caps[2] = hold_cap_pf_a1
let caps[3] = hold_cap_pf_b1
let caps[4] = hold_cap_pf_a2
let caps[5] = hold_cap_pf_b2
let caps[6] = hold_cap_pf_a3
let caps[7] = hold_cap_pf_b3
let hold_cap_spread_pct = 100 * (vecmax(caps) - vecmin(caps)) / mean(caps)
echo "hold_cap_spread_pct = $&hold_cap_spread_pct"

* standing sink against the injections at rest; the dump would take 43 units
* of the injection a unit that the 85 range units get
meas tran i_sink avg @m.xfe.xb.xmstand.msky130_fd_pr__nfet_01v8[id] from=5n to=14n
meas tran i_jh0 avg @m.xfe.xst.xmjh0.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jh1 avg @m.xfe.xst.xmjh1.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jh2 avg @m.xfe.xst.xmjh2.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jh3 avg @m.xfe.xst.xmjh3.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jr0 avg @m.xfe.xst.xmjr0.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jr1 avg @m.xfe.xst.xmjr1.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jr2 avg @m.xfe.xst.xmjr2.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
meas tran i_jr3 avg @m.xfe.xst.xmjr3.msky130_fd_pr__pfet_01v8[id] from=5n to=14n
let i_inj = i_jh0 + i_jh1 + i_jh2 + i_jh3 + i_jr0 + i_jr1 + i_jr2 + i_jr3
let cancel_error_pct = 100 * (i_sink - i_inj * 128 / 85) / 12.8e-6
if bias_ok
  echo "cancel_error_pct = $&cancel_error_pct"
end

* injection sources: smallest Vds above Vdsat from window 4 on
let m_jh0 = @m.xfe.xst.xmjh0.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjh0.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jh0 min m_jh0 from=115n to=740n
let m_jh1 = @m.xfe.xst.xmjh1.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjh1.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jh1 min m_jh1 from=115n to=740n
let m_jh2 = @m.xfe.xst.xmjh2.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjh2.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jh2 min m_jh2 from=115n to=740n
let m_jh3 = @m.xfe.xst.xmjh3.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjh3.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jh3 min m_jh3 from=115n to=740n
let m_jr0 = @m.xfe.xst.xmjr0.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjr0.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jr0 min m_jr0 from=115n to=740n
let m_jr1 = @m.xfe.xst.xmjr1.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjr1.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jr1 min m_jr1 from=115n to=740n
let m_jr2 = @m.xfe.xst.xmjr2.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjr2.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jr2 min m_jr2 from=115n to=740n
let m_jr3 = @m.xfe.xst.xmjr3.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjr3.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jr3 min m_jr3 from=115n to=740n
let m_jrd = @m.xfe.xst.xmjrd.msky130_fd_pr__pfet_01v8[vds] - @m.xfe.xst.xmjrd.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mm_jrd min m_jrd from=115n to=740n
let margins = vector(9)
let margins[0] = mm_jh0
let margins[1] = mm_jh1
let margins[2] = mm_jh2
let margins[3] = mm_jh3
let margins[4] = mm_jr0
let margins[5] = mm_jr1
let margins[6] = mm_jr2
let margins[7] = mm_jr3
let margins[8] = mm_jrd
let injection_margin_mv = 1000 * vecmin(margins)

* range nodes and units over the 77 pC window
let hr0 = v(xfe.r0) - v(xfe.in)
meas tran hmin0 min hr0 from=715n to=740n
let r0_headroom_mv = 1000 * hmin0
echo "r0_headroom_mv = $&r0_headroom_mv"
let hr1 = v(xfe.r1) - v(xfe.in)
meas tran hmin1 min hr1 from=715n to=740n
let r1_headroom_mv = 1000 * hmin1
echo "r1_headroom_mv = $&r1_headroom_mv"
let hr2 = v(xfe.r2) - v(xfe.in)
meas tran hmin2 min hr2 from=715n to=740n
let r2_headroom_mv = 1000 * hmin2
echo "r2_headroom_mv = $&r2_headroom_mv"
let hr3 = v(xfe.r3) - v(xfe.in)
meas tran hmin3 min hr3 from=715n to=740n
let r3_headroom_mv = 1000 * hmin3
echo "r3_headroom_mv = $&r3_headroom_mv"
let s_u0 = @m.xprobe0.xu.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe0.xu.msky130_fd_pr__nfet_01v8[vdsat]
meas tran sm_u0 min s_u0 from=715n to=740n
let s_u1 = @m.xprobe1.xu.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe1.xu.msky130_fd_pr__nfet_01v8[vdsat]
meas tran sm_u1 min s_u1 from=715n to=740n
let s_u2 = @m.xprobe2.xu.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe2.xu.msky130_fd_pr__nfet_01v8[vdsat]
meas tran sm_u2 min s_u2 from=715n to=740n
let unit_margins = vector(3)
let unit_margins[0] = sm_u0
let unit_margins[1] = sm_u1
let unit_margins[2] = sm_u2
let unit_saturation_margin_mv = 1000 * vecmin(unit_margins)
if bias_ok
  echo "injection_margin_mv = $&injection_margin_mv"
  echo "unit_saturation_margin_mv = $&unit_saturation_margin_mv"
end
.endc
.end
