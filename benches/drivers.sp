* Homrex drivers behind the controller in d_cosim, calibration then ping-pong

.include $ROOT/spice/controller_cosim.spice
.csparam supply={vdd}

* supplies: ramped drivers supply, separate ideal supply for the port loads
vsup sup 0 pwl(0 0 100n {vdd})
rsup sup vdd 0.5
vload vddl 0 {vdd}
vgnd vss 0 0

* clock through 50 ohm, reset released after the ramp
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 110n 0 110.5n {vdd})

* Range-0 comparator stand-in. It says "reached" in the compare periods
* whose trial code is above 37, so the search must end on 37.
vcmp cmp_src 0 pwl(0 0
+ 402.3n 0 402.4n {vdd} 414.5n {vdd} 414.6n 0
+ 527.3n 0 527.4n {vdd} 539.5n {vdd} 539.6n 0
+ 777.3n 0 777.4n {vdd} 789.5n {vdd} 789.6n 0)
rcmp cmp_src cmp0 1k
ccmp cmp0 0 10f

* mux select latch parked on range 1
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0

xctl clk rst_n cmp0 sel0 sel1 bank_i rsta_i rstb_i cal_i half_i
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 range_i0 range_i1 done_i toggle_i vdd vss controller_cosim

xdut clk bank_i rsta_i rstb_i cal_i half_i code_i0 code_i1 code_i2 code_i3 code_i4 code_i5
+ range_i0 range_i1 done_i
+ steer_a steer_b rst_a_n rst_b_n strobe sample bank gate_on half code0 code1 code2 code3 code4 code5
+ range0 range1 bank_out cal_done vdd vss toggle_i drivers

* estimated loads
csa steer_a vss 0.5p
csb steer_b vss 0.5p
cra rst_a_n vss 0.1p
crb rst_b_n vss 0.1p
cst strobe vss 60f
csm sample vss 0.1p
cbk bank vss 0.1p
cgo gate_on vss 20f
chf half vss 20f
cc0 code0 vss 20f
cc1 code1 vss 20f
cc2 code2 vss 20f
cc3 code3 vss 20f
cc4 code4 vss 20f
cc5 code5 vss 20f

* each output port sees one inverter
.subckt port_load a vddl vss
xp y a vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends port_load
xl0 range0 vddl vss port_load
xl1 range1 vddl vss port_load
xl2 bank_out vddl vss port_load
xl3 cal_done vddl vss port_load

.control
save v(clk) v(rst_n) v(steer_a) v(steer_b) v(rst_a_n) v(rst_b_n) v(strobe) v(sample) v(bank)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half) v(gate_on) v(cal_done) v(range0) vsup#branch
* A 50 ps step reads the make edges about 15 ps late against a 10 ps step, at a quarter of the run time.
tran 50p 1150n
let vh = supply/2
let period = 25n

* calibration
meas tran t_rel when v(rst_n)=$&vh rise=1
meas tran t_done when v(cal_done)=$&vh rise=1
let cal_cycles = ceil((t_done - t_rel)/period)
let final_code = 0
let bit = 1
foreach node code0 code1 code2 code3 code4 code5
  meas tran level find v($node) at=1090n
  if level > vh
    let final_code = final_code + bit
  end
  let bit = bit*2
end
meas tran half_level find v(half) at=1090n

* Two normal periods: A takes over at 1075 ns, B at 1100 ns.
* The rest is timed in the second, where A is held and reset after the fall.
meas tran t_rise_a when v(clk)=$&vh rise=1 from=1074n
meas tran t_make_a when v(steer_a)=$&vh rise=1 from=1074n
meas tran t_break_b when v(steer_b)=$&vh fall=1 from=1074n
meas tran t_rise when v(clk)=$&vh rise=1 from=1099n
meas tran t_fall when v(clk)=$&vh fall=1 from=1110n
meas tran t_make_b when v(steer_b)=$&vh rise=1 from=1099n
meas tran t_break_a when v(steer_a)=$&vh fall=1 from=1099n
meas tran t_release when v(rst_b_n)=$&vh rise=1 from=1099n
meas tran t_bank when v(bank)=$&vh rise=1 from=1099n
meas tran t_strobe when v(strobe)=$&vh rise=1 from=1099n
meas tran t_strobe_off when v(strobe)=$&vh fall=1 from=1110n
meas tran t_sample when v(sample)=$&vh rise=1 from=1099n
meas tran t_sample_off when v(sample)=$&vh fall=1 from=1110n
meas tran t_reset when v(rst_a_n)=$&vh fall=1 from=1110n
meas tran i_avg avg vsup#branch from=1000n to=1100n

let steer_on_a_ns = (t_make_a - t_rise_a)/1n
let steer_on_b_ns = (t_make_b - t_rise)/1n
let overlap_a_ns = (t_break_b - t_make_a)/1n
let overlap_b_ns = (t_break_a - t_make_b)/1n
let steer_on_ns = max(steer_on_a_ns, steer_on_b_ns)
let steer_overlap_ns = min(overlap_a_ns, overlap_b_ns)
let reset_off_ns = (t_release - t_rise)/1n
let bank_ns = (t_bank - t_rise)/1n
let strobe_ns = (t_strobe - t_rise)/1n
let strobe_off_ns = (t_strobe_off - t_fall)/1n
let sample_ns = (t_sample - t_rise)/1n
let sample_off_ns = (t_sample_off - t_fall)/1n
let reset_on_ns = (t_reset - t_fall)/1n
let power_mw = -i_avg*supply*1000

echo "cal_cycles = $&cal_cycles"
echo "final_code = $&final_code"
echo "half_level_v = $&half_level"
echo "steer_on_a_ns = $&steer_on_a_ns"
echo "steer_on_b_ns = $&steer_on_b_ns"
echo "overlap_a_ns = $&overlap_a_ns"
echo "overlap_b_ns = $&overlap_b_ns"
echo "steer_on_ns = $&steer_on_ns"
echo "steer_overlap_ns = $&steer_overlap_ns"
echo "reset_off_ns = $&reset_off_ns"
echo "bank_ns = $&bank_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_off_ns = $&strobe_off_ns"
echo "sample_ns = $&sample_ns"
echo "sample_off_ns = $&sample_off_ns"
echo "reset_on_ns = $&reset_on_ns"
echo "power_mw = $&power_mw"
.endc
.end
