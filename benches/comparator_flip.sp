* range comparators deciding on the bank just held, bank flipped at the clock rise

* supplies and levels as the channel takes them
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vreset_src reset_src 0 1.35
rreset reset_src vreset 10
vthr_src thr_src 0 0.75
rthr thr_src vthr 10
iiref 0 iref 10u
riref iref 0 10meg

* The input loop holds in near vref; here a source stands in for it, so
* that the standing sink in the bias cell has its drain where it works.
vin in_src 0 0.24
rin in_src in 10

xb iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf in pinj pbs nb ncs nbs vref vcas dref vdd 0 bias
* the injection gate line is set by the steering cell, not here
rpinj pinj vdd 1meg

* clock through 50 ohm, first rise at 10 ns
.param tperiod = 25n
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 12n {tperiod})
rclk clk_src clk 50

* The controller's bank output: a 100 ps ramp 50 ps after each clock rise,
* as behind the d_cosim bridges. Bank A is held while bank_i is high, and
* the reset enables follow the bank as in the controller.
vbank bank_src 0 pwl(0 {vdd}
+ 10.3n {vdd} 10.4n 0 35.3n 0 35.4n {vdd} 60.3n {vdd} 60.4n 0 85.3n 0 85.4n {vdd}
+ 110.3n {vdd} 110.4n 0 135.3n 0 135.4n {vdd} 160.3n {vdd} 160.4n 0 185.3n 0 185.4n {vdd})
rbank bank_src bank_i 50
vbankn bankn_src 0 pwl(0 0
+ 10.3n 0 10.4n {vdd} 35.3n {vdd} 35.4n 0 60.3n 0 60.4n {vdd} 85.3n {vdd} 85.4n 0
+ 110.3n 0 110.4n {vdd} 135.3n {vdd} 135.4n 0 160.3n 0 160.4n {vdd} 185.3n {vdd} 185.4n 0)
rbankn bankn_src rstb_i 50

* controller outputs that stay put in normal running
vlow low 0 0
vhigh high 0 {vdd}

xdrv clk bank_i bank_i rstb_i low low high low low low low high
+ low low high
+ steer_a steer_b rst_a_n rst_b_n strobe sample bank_sel gate_on half code0 code1 code2 code3 code4 code5
+ range0 range1 bank cal_done vdd 0 low drivers

* held caps of ranges 0 to 2 with their reset switches, wire loads as in the channel top
xi0 hold_a0 hold_b0 rst_a_n rst_b_n vreset vdd 0 integrator
xi1 hold_a1 hold_b1 rst_a_n rst_b_n vreset vdd 0 integrator
xi2 hold_a2 hold_b2 rst_a_n rst_b_n vreset vdd 0 integrator
cw_a0 hold_a0 0 15f
cw_a1 hold_a1 0 15f
cw_a2 hold_a2 0 15f
cw_b0 hold_b0 0 15f
cw_b1 hold_b1 0 15f
cw_b2 hold_b2 0 15f

* The bench's charge source: while its gate is up (3 to 13 ns into the
* window of its bank), a 1 mS transconductance pulls the held node to vthr
* plus a set step, whatever the MIM corner; after that the node floats as a
* held cap does. The steps are -15, -70 and +15 mV, rotated so that every
* comparator meets each of them on each bank.
.param g = 1m
vwa win_a 0 pwl(0 0 63n 0 63.5n 1 73n 1 73.5n 0 113n 0 113.5n 1 123n 1 123.5n 0 163n 0 163.5n 1 173n 1 173.5n 0)
vwb win_b 0 pwl(0 0 38n 0 38.5n 1 48n 1 48.5n 0 88n 0 88.5n 1 98n 1 98.5n 0 138n 0 138.5n 1 148n 1 148.5n 0)
vsa0 step_a0 0 pwl(0 0 55n 0 55.1n -70m 105n -70m 105.1n -15m 155n -15m 155.1n 15m)
vsa1 step_a1 0 pwl(0 0 55n 0 55.1n 15m 105n 15m 105.1n -70m 155n -70m 155.1n -15m)
vsa2 step_a2 0 pwl(0 0 55n 0 55.1n -15m 105n -15m 105.1n 15m 155n 15m 155.1n -70m)
vsb0 step_b0 0 pwl(0 0 30n 0 30.1n 15m 80n 15m 80.1n -70m 130n -70m 130.1n -15m)
vsb1 step_b1 0 pwl(0 0 30n 0 30.1n -15m 80n -15m 80.1n 15m 130n 15m 130.1n -70m)
vsb2 step_b2 0 pwl(0 0 30n 0 30.1n -70m 80n -70m 80.1n -15m 130n -15m 130.1n 15m)
bqa0 hold_a0 0 i = {g} * v(win_a) * (v(hold_a0) - v(vthr) - v(step_a0))
bqa1 hold_a1 0 i = {g} * v(win_a) * (v(hold_a1) - v(vthr) - v(step_a1))
bqa2 hold_a2 0 i = {g} * v(win_a) * (v(hold_a2) - v(vthr) - v(step_a2))
bqb0 hold_b0 0 i = {g} * v(win_b) * (v(hold_b0) - v(vthr) - v(step_b0))
bqb1 hold_b1 0 i = {g} * v(win_b) * (v(hold_b1) - v(vthr) - v(step_b1))
bqb2 hold_b2 0 i = {g} * v(win_b) * (v(hold_b2) - v(vthr) - v(step_b2))

* the three comparators as in the channel top
xcmp0 hold_a0 hold_b0 vthr bank_sel rst_a_n rst_b_n strobe cr0 ib_cmp0 vdd 0 comparator
xcmp1 hold_a1 hold_b1 vthr bank_sel rst_a_n rst_b_n strobe cr1 ib_cmp1 vdd 0 comparator
xcmp2 hold_a2 hold_b2 vthr bank_sel rst_a_n rst_b_n strobe cr2 ib_cmp2 vdd 0 comparator

* next stage: the range decode, no overflow flags
xrsel cr0 cr1 cr2 bank_sel low low low low low low c0 c1 c2 vdd 0 range_select

* estimated loads of what is not here: steering, mux bank and sample inputs
csa steer_a 0 0.5p
csb steer_b 0 0.5p
csm sample 0 0.1p
cbk bank_sel 0 20f
* range 3's reset switch and the overflow cell on each reset line, about 20 um of gate
cra rst_a_n 0 30f
crb rst_b_n 0 30f
.subckt port_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends port_load
xl2 bank vdd 0 port_load

.control
save v(vdd) v(clk) v(strobe) v(sample) v(bank_sel) v(vthr) v(cr0) v(cr1) v(cr2)
+ v(hold_a0) v(hold_a1) v(hold_a2) v(hold_b0) v(hold_b1) v(hold_b2)
+ v(xcmp0.outb) v(xcmp1.outb) v(xcmp2.outb)
tran 20p 212n

* Periods 2 to 7 hold, in turn, bank A and bank B after their stepped
* windows. Each decision is read when sample rises, where the mux latches
* the select, against the held level at the strobe.
let vh = v(vdd)[0] / 2
let split0 = abs(v(cr0) - v(xcmp0.outb))
let split1 = abs(v(cr1) - v(xcmp1.outb))
let split2 = abs(v(cr2) - v(xcmp2.outb))
let wrong = 0
let judged = 0
let closest = 1
let slack = 1
let period = 2
while period < 8
  let tfrom = 10n + period * 25n
  meas tran tstrobe when v(strobe)=$&vh rise=1 from=$&tfrom
  meas tran tsample when v(sample)=$&vh rise=1 from=$&tfrom
  meas tran vbank find v(bank_sel) at=$&tstrobe
  meas tran vth find v(vthr) at=$&tstrobe
  foreach range 0 1 2
    if vbank gt vh
      meas tran vheld find v(hold_a$range) at=$&tstrobe
    else
      meas tran vheld find v(hold_b$range) at=$&tstrobe
    end
    meas tran vout find v(cr$range) at=$&tsample
    meas tran tdecide when split$range=$&vh rise=1 from=$&tstrobe
    let slack = min(slack, tsample - tdecide)
    let overdrive = vth - vheld
    let closest = min(closest, abs(overdrive))
    let judged = judged + 1
    let says = vout gt vh
    let past = overdrive gt 0
    if says ne past
      let wrong = wrong + 1
      let overdrive_mv = 1e3 * overdrive
      echo "wrong: period $&period comparator $range bank_sel $&vbank held $&overdrive_mv mV past vthr"
    end
  end
  let period = period + 1
end
let closest_mv = 1e3 * closest
let decision_slack_ns = 1e9 * slack
echo "decisions_judged = $&judged"
echo "closest_overdrive_mv = $&closest_mv"
echo "decision_slack_ns = $&decision_slack_ns"
echo "flip_wrong_decisions = $&wrong"
.endc
.end
