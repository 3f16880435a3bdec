* Homrex channel bench: start-up, calibration, one charge a range, a range-0 seam, 77 pC, empty windows

.include $ROOT/spice/frontend.spice
.include $ROOT/spice/controller_cosim.spice
.include $ROOT/spice/homrex_channel.spice

* window n starts at the clock rise tw(n) = tfirst + n * 25 ns, the first
* rising edge after calibration is done; each pulse rises from 5.5 ns into
* its window and is over at 17.5 ns (2 ns edges, 8 ns flat)
.param tperiod = 25n
.param tfirst = 1400n
.param tcal = 650n
.param q2 = 0.5p
* just past the top of range 0: its held node ends 20 to 80 mV past vthr,
* where range 1 must take over
.param qs = 1.3p
.param q3 = 2.5p
.param q4 = 12p
.param q5 = 45p
.param q6 = 77p

* supplies ramp together over 100 ns
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vreset_src reset_src 0 pwl(0 0 100n 1.35)
rreset reset_src vreset 10
vthr_src thr_src 0 pwl(0 0 100n 0.75)
rthr thr_src vthr 10
iiref 0 iref 10u
riref iref 0 10meg

* clock and reset through 50 ohm; reset is held about 350 ns past the ramp,
* since the bias lines, vref and the injection gate lines reach their levels
* about 400 ns after the ramp starts
vclk clk_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 12n {tperiod})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 456n 0 456.5n {vdd})
rrst rst_src rst_n 50

* photomultiplier: 10 pF anode, current drawn out of the node
canode anode 0 10p
ianode anode 0 pwl(0 0
+ {tcal+5.5n} 0 {tcal+7.5n} {q6/10n} {tcal+15.5n} {q6/10n} {tcal+17.5n} 0
+ {tfirst+2*tperiod+5.5n} 0 {tfirst+2*tperiod+7.5n} {q2/10n} {tfirst+2*tperiod+15.5n} {q2/10n} {tfirst+2*tperiod+17.5n} 0
+ {tfirst+3*tperiod+5.5n} 0 {tfirst+3*tperiod+7.5n} {qs/10n} {tfirst+3*tperiod+15.5n} {qs/10n} {tfirst+3*tperiod+17.5n} 0
+ {tfirst+4*tperiod+5.5n} 0 {tfirst+4*tperiod+7.5n} {q3/10n} {tfirst+4*tperiod+15.5n} {q3/10n} {tfirst+4*tperiod+17.5n} 0
+ {tfirst+5*tperiod+5.5n} 0 {tfirst+5*tperiod+7.5n} {q4/10n} {tfirst+5*tperiod+15.5n} {q4/10n} {tfirst+5*tperiod+17.5n} 0
+ {tfirst+6*tperiod+5.5n} 0 {tfirst+6*tperiod+7.5n} {q5/10n} {tfirst+6*tperiod+15.5n} {q5/10n} {tfirst+6*tperiod+17.5n} 0
+ {tfirst+7*tperiod+5.5n} 0 {tfirst+7*tperiod+7.5n} {q6/10n} {tfirst+7*tperiod+15.5n} {q6/10n} {tfirst+7*tperiod+17.5n} 0)

xchip anode clk rst_n iref vreset vthr mant range0 range1 bank cal_done vdd 0 homrex_channel

* loads: the ADC's 1 pF sample cap, an inverter on each logic port
xcload mant 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=25 MF=1
.subckt inverter_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends
xl0 range0 vdd 0 inverter_load
xl1 range1 vdd 0 inverter_load
xl2 bank vdd 0 inverter_load
xl3 cal_done vdd 0 inverter_load

.control
* KLU: the same figures as Sparse 1.3 in two thirds of the time
option klu
save v(mant) v(range0) v(range1) v(bank) v(cal_done) v(rst_n) v(vreset) v(vthr) v(vdd) i(vsupply)
+ v(xchip.hold_a0) v(xchip.hold_b0)
let period = 25n
* same as .param tfirst
let tfirst = 1400n
* window indices past tfirst: 0 to 10
let nlast = 10
* 0.2 ns steps, as the gain bench: the pedestal moves by well under 1 mV against 50 ps
tran 0.2n 1700n

* calibration: clock periods from reset release to cal_done
meas tran trelease when v(rst_n)=0.9 rise=1
meas tran tdone when v(cal_done)=0.9 rise=1
let cal_cycles = ceil((tdone - trelease) / period)
echo "cal_cycles = $&cal_cycles"
let late = tdone gt tfirst
if late
  echo "calibration ended after the first test window"
end

* idle power over the first two empty windows
meas tran isupply avg i(vsupply) from=$&tfirst to=$&tfirst+2*period
meas tran vsupply_avg avg v(vdd) from=$&tfirst to=$&tfirst+2*period
let power_mw = -1e3 * isupply * vsupply_avg
echo "power_mw = $&power_mw"

* each window is read in the next period, at the clock fall (the ADC's edge).
* Every window read with cal_done high counts, from the first clock fall
* after cal_done rises: window n, started at tfirst + n * period, is read at
* tfirst + (n + 1) * period + 12.75 ns, and windows before tfirst are empty.
compose charges values 0 0 0.5 1.3 2.5 12 45 77 0 0 0
let qseam = 1.3
let nfirst = ceil((tdone - tfirst - 12.75n) / period) - 1
let empty_after_cal = 2 - nfirst
echo "empty windows read before the first charge: $&empty_after_cal"
shell rm -f windows.dat
let n = nfirst
while n le nlast
  let tsample = tfirst + (n + 1) * period + 12.75n
  let tcode = tsample + 1.5n
  let tbank = tsample - 6n
  meas tran vmant find v(mant) at=$&tsample
  meas tran vref find v(vreset) at=$&tsample
  meas tran vr0 find v(range0) at=$&tcode
  meas tran vr1 find v(range1) at=$&tcode
  meas tran vbank find v(bank) at=$&tbank
  meas tran vsup find v(vdd) at=$&tsample
  let code = 2 * (vr1 gt vsup / 2) + (vr0 gt vsup / 2)
  let drop = vref - vmant
  if n lt 0
    let charge = 0
  else
    let charge = charges[n]
  end
  echo "$&charge $&code $&drop" >> windows.dat
  if charge eq qseam
    let tstrobe = tfirst + (n + 1) * period + 1n
    if vbank gt vsup / 2
      meas tran vheld find v(xchip.hold_a0) at=$&tstrobe
    else
      meas tran vheld find v(xchip.hold_b0) at=$&tstrobe
    end
    meas tran vthreshold find v(vthr) at=$&tstrobe
    let seam_past_vthr_mv = 1e3 * (vthreshold - vheld)
    echo "seam_past_vthr_mv = $&seam_past_vthr_mv"
  end
  if charge eq 0
    if vbank gt vsup / 2
      meas tran vheld find v(xchip.hold_a0) at=$&tsample
    else
      meas tran vheld find v(xchip.hold_b0) at=$&tsample
    end
    let pedestal_mv = 1e3 * (vref - vheld)
    echo "pedestal_mv = $&pedestal_mv"
  end
  let n = n + 1
end
.endc
.end
