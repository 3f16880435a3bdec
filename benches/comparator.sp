* range comparator: decision time, kick-back, offset and power

.param dv=0 bk=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
ib vdd nbias 10u
rib vdd nbias 10meg
vthrs vthrs 0 0.75
rthr vthrs vthr 300
xcthr vthr 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=50

* strobe 50% at 1.1 ns and 14.5 ns; bank steps from A to B held at 0.25 ns when bk=1
vstb stbs 0 pwl(0 0 0.85n 0 1.35n {vdd} 14.25n {vdd} 14.75n 0)
rstb stbs strobe 50
vbank banks 0 pwl(0 {bk*vdd} 0.5n 0)
rbank banks bank 50

* bank A sits in reset, bank B is held
vrsta rstas 0 0
rrsta rstas rst_a_n 50
vrstb rstbs 0 {vdd}
rrstb rstbs rst_b_n 50

* held caps, bank B compared against vthr
xca in_a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcb in_b 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
.ic v(in_a)=1.35 v(in_b)={0.75+dv}

xc in_a in_b vthr bank rst_a_n rst_b_n strobe out nbias vdd 0 comparator
* next stage: the mux decode input
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5

.save v(out) v(xc.outb) v(in_b) v(vthr) v(vsup) i(vsup)

.control
let wrong = 0
foreach od -1m 1m -100m 100m
  alterparam dv = $od
  reset
  tran 5p 16n
  meas tran vin find v(in_b) at=1.1n
  meas tran vth find v(vthr) at=1.1n
  meas tran vlate find v(out) at=12n
  let split = abs(v(out) - v(xc.outb))
  meas tran tdec when split=0.9 rise=1
  let overdrive_mv = 1000 * (vth - vin)
  let decision_ns = (tdec - 1.1n) * 1e9
  if overdrive_mv > 0
    if vlate < 0.9
      let wrong = wrong + 1
    end
  else
    if vlate > 0.9
      let wrong = wrong + 1
    end
  end
  echo "overdrive_mv = $&overdrive_mv"
  echo "decision_ns = $&decision_ns"
end
echo "wrong_decisions = $&wrong"

* kick-back of the strobe and of the bank step onto a held cap, at three levels
alterparam bk = 1
foreach lev 1m 250m 450m
  alterparam dv = $lev
  reset
  tran 5p 16n
  meas tran v0 find v(in_b) at=0
  meas tran v1 find v(in_b) at=1n
  meas tran v2 find v(in_b) at=4n
  meas tran iavg avg i(vsup) from=0 to=16n
  let bank_step_mv = 1000 * (v1 - v0)
  let kick_mv = 1000 * abs(v2 - v1)
  let power_mw = -1000 * iavg * v(vsup)[0]
  echo "bank_step_mv = $&bank_step_mv"
  echo "kick_mv = $&kick_mv"
end
echo "power_mw = $&power_mw"

* input offset by bisection on the held level, bank B, no bank step
alterparam bk = 0
set lo = -0.064
set hi = 0.064
repeat 9
  let mid = ($lo + $hi) / 2
  set mids = "$&mid"
  alterparam dv = $mids
  reset
  tran 5p 3n
  meas tran vdec find v(out) at=2.5n
  if vdec > 0.9
    set lo = "$mids"
  else
    set hi = "$mids"
  end
end
let offset_mv = 1000 * ($lo + $hi) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
