* buffer loop gain in unity gain into 1 pF
* The feedback wire is inside the leaf, so we drive inp with a small ac source and take the
* return ratio from the closed-loop response, T = H/(1-H). The DC point is the real one.

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
ib vdd nbias 10u
rib vdd nbias 10meg
vin inp 0 dc 0.75 ac 1

xbuf inp mant nbias vdd 0 buffer
xload mant 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25

.control
op
let power_mw = -1000 * i(vsup) * v(vsup)
echo "power_mw = $&power_mw"
foreach level 0.75 1.2
  alter vin dc = $level

  * operating point first: the follower must track its input with every
  * device of the signal path saturated, or no margin is printed
  op
  let follow_error_mv = 1000 * (v(mant) - $level)
  echo "follow_error_mv = $&follow_error_mv"
  let unsaturated = 0
  let margin = abs(@m.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  let margin = abs(@m.xbuf.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
  let unsaturated = unsaturated + (margin lt 0)
  echo "buffer_devices_unsaturated = $&unsaturated"
  let regulating = (abs(follow_error_mv) lt 10) and (unsaturated eq 0)
  if regulating eq 0
    echo "operating point off, no margin printed at this level"
    continue
  end

  ac dec 40 10k 10g
  let h = v(mant)
  let t = h / (1 - h)
  let tmag = mag(t)
  let tph = 180 * cph(t) / pi
  meas ac fu when tmag=1 fall=1
  meas ac ph find tph at=fu
  meas ac a0 find tmag at=10k
  let pm = 180 + ph
  let fu_mhz = fu / 1e6
  let a0_db = 20 * log10(a0)
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&fu_mhz"
  echo "dc_loop_gain_db = $&a0_db"
end
.endc
.end
