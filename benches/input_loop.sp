Homrex front end: input loop operating point, and loop gain at each current and in calibration
.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc
.include $ROOT/benches/input_loop_circuit.inc

.control
* KLU: the same margins as Sparse 1.3 in about 80% of the time
option klu
let vsupply = @vsup[dc]

* operating point first: no margin is printed for a loop that is not at its level.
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
  echo "input loop not at its operating point: no margin printed"
else
  foreach mode $currents -1
    if $mode < 0
      alter ian dc = 0
      alter vgo dc = 0
    else
      alter ian dc = $mode
      alter vgo dc = $&vsupply
    end
    ac dec 20 1e5 1e10
    let tloop = -v(in)/v(sense)
    let mag = db(tloop)
    let ph = 180/pi*cph(tloop)
    meas ac fc when mag=0 fall=1
    meas ac pc find ph when mag=0 fall=1
    let phase_margin_deg = 180 + pc
    let crossover_mhz = fc / 1e6
    echo "loop at $mode A"
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "crossover_mhz = $&crossover_mhz"
    destroy all
  end

end
.endc
.end
