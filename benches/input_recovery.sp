Homrex front end: input loop operating point, recovery of in after a pulse, anode park in calibration
.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc
.include $ROOT/benches/input_loop_circuit.inc

.control
* KLU: the same figures as Sparse 1.3 in two thirds of the time
option klu
let vsupply = @vsup[dc]

* operating point first: no recovery figure is printed for a loop that is not at its level.
* in must rest within rest_limit of vref, and every loop device must have
* sat_margin of drain voltage beyond its vdsat at rest, at every current and in calibration.
let rest_limit_mv = 5
let sat_margin = 0.02
set loopdevs = ( xmfs.msky130_fd_pr__pfet_01v8 xmfr.msky130_fd_pr__pfet_01v8 xmfsi.msky130_fd_pr__pfet_01v8 xmfri.msky130_fd_pr__pfet_01v8 xmp1.msky130_fd_pr__nfet_01v8_lvt xmp2.msky130_fd_pr__nfet_01v8_lvt xmt1.msky130_fd_pr__nfet_01v8 xmt2.msky130_fd_pr__nfet_01v8 xms1.msky130_fd_pr__pfet_01v8 xms2.msky130_fd_pr__pfet_01v8 xmk1.msky130_fd_pr__pfet_01v8 xmk2.msky130_fd_pr__pfet_01v8 xmnc1.msky130_fd_pr__nfet_01v8 xmnc2.msky130_fd_pr__nfet_01v8 xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmup.msky130_fd_pr__nfet_03v3_nvt xmls.msky130_fd_pr__nfet_03v3_nvt xmdp.msky130_fd_pr__pfet_01v8_lvt xmch.msky130_fd_pr__nfet_01v8 xmdown.msky130_fd_pr__pfet_01v8_lvt )
* anode currents that bring 12.8 uA, 32 uA, 128 uA, 512 uA and 2.05 mA with the 12.8 uA pedestal, then the 7.7 mA peak
set currents = ( 0 19.2e-6 115.2e-6 499.2e-6 2.0352e-3 7.7e-3 )
* -1 stands for calibration: anode gated off, the 10 pF MIM on in
let nunsat = 0
let ndev = 0

op
let err = 1e3 * (v(in) - v(vref))
set in_err = "$&err"
let supply = 1e6 * (@m.xcopy.xmfsi.msky130_fd_pr__pfet_01v8[id] + @m.xcopy.xmfri.msky130_fd_pr__pfet_01v8[id] + @m.xcopy.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xcopy.xms2.msky130_fd_pr__pfet_01v8[id] + @m.xcopy.xmup.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xcopy.xmls.msky130_fd_pr__nfet_03v3_nvt[id])
set loop_supply = "$&supply"
destroy all

foreach mode $currents -1
  if $mode < 0
    alter ian dc = 0
    alter vgo dc = 0
  else
    alter ian dc = $mode
    alter vgo dc = $&vsupply
  end
  op
  foreach dev $loopdevs
    let vds = abs(@m.xcopy.{$dev}[vds])
    let vdsat = abs(@m.xcopy.{$dev}[vdsat])
    let ndev = ndev + 1
    if vds < vdsat + sat_margin
      let nunsat = nunsat + 1
      echo "out of saturation at $mode: $dev vds $&vds vdsat $&vdsat"
    end
  end
  echo "operating point $mode: in $&v(in) V against vref $&v(vref) V, gl $&v(gl) V"
  destroy all
end

let in_rest_error_mv = $in_err
let loop_supply_ua = $loop_supply
echo "in_rest_error_mv = $&in_rest_error_mv"
echo "loop_devices_unsaturated = $&nunsat"
echo "loop_devices_checked = $&ndev"
echo "loop_supply_ua = $&loop_supply_ua"

if (abs(in_rest_error_mv) > rest_limit_mv) or (nunsat > 0)
  echo "input loop not at its operating point: no recovery figure printed"
else
  * transients with the loop closed; 0.1 ns steps move in_recovery by 0.3% and
  * the calibration figures by 0.1% against 20 ps, at tt and 27 C
  alter ian dc = 0

  * 0.96 pC in the window from 65 ns and 77 pC in the one from 115 ns, against the
  * same run without pulses: the steering edges move in by about 1 mV every window
  alter vgo dc = $&vsupply
  alter @ian[pwl] = [ 0 0 70n 0 72n 96u 80n 96u 82n 0 120n 0 122n 7.7m 130n 7.7m 132n 0 ]
  tran 0.1n 145n
  meas tran in_small find v(in) at=90n
  meas tran in_large find v(in) at=140n
  set small = "$&in_small"
  set large = "$&in_large"
  alter @ian[pwl] = [ 0 0 145n 0 ]
  tran 0.1n 145n
  meas tran in_small_rest find v(in) at=90n
  meas tran in_large_rest find v(in) at=140n
  echo "in at the end of the 0.96 pC window"
  let in_recovery_uv = 1e6 * abs($small - in_small_rest)
  echo "in_recovery_uv = $&in_recovery_uv"
  echo "in at the end of the 77 pC window"
  let in_recovery_uv = 1e6 * abs($large - in_large_rest)
  echo "in_recovery_uv = $&in_recovery_uv"

  * calibration: 77 pC on the parked anode, against the same run without it
  alter vgo dc = 0
  alter @ian[pwl] = [ 0 0 120n 0 122n 7.7m 130n 7.7m 132n 0 ]
  tran 0.1n 165n
  linearize v(in) v(anode)
  set pulsed = $curplot
  let anode_low = v(anode) - v(in)
  meas tran cal_anode_min min anode_low from=118n to=165n
  set anode_min = "$&cal_anode_min"
  alter @ian[pwl] = [ 0 0 165n 0 ]
  tran 0.1n 165n
  linearize v(in) v(anode)
  set quiet = $curplot
  * the park's level: the anode at rest against in, just before the pulse
  meas tran park_anode find v(anode) at=118n
  meas tran park_in find v(in) at=118n
  let park_offset_mv = 1e3 * (park_anode - park_in)
  echo "park_offset_mv = $&park_offset_mv"
  let shift = abs({$pulsed}.v(in) - {$quiet}.v(in))
  meas tran cal_shift_max max shift from=118n to=165n
  let cal_anode_low_mv = 1e3 * $anode_min
  let cal_in_shift_uv = 1e6 * cal_shift_max
  echo "cal_anode_low_mv = $&cal_anode_low_mv"
  echo "cal_in_shift_uv = $&cal_in_shift_uv"
end
.endc
.end
