* back-end settling: held cap through the mux and the buffer into the ADC load

.param k0=0 k1=0 k2=0

* supply and bias as the channel provides them
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
ib vdd nbias 10u
rib vdd nbias 10meg
vpres vpres 0 0.975
rpre vpres vpre 300
xcpre vpre 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=50

* logic through 50 ohm, 0.5 ns edges, sample 50% at 2.8 ns
vsam sams 0 pwl(0 0 2.55n 0 3.05n {vdd})
rsam sams sample 50
vbank banks 0 0
rbank banks bank 50
vc0 c0s 0 {k0*vdd}
rc0 c0s c0 50
vc1 c1s 0 {k1*vdd}
rc1 c1s c1 50
vc2 c2s 0 {k2*vdd}
rc2 c2s c2 50

* held caps: bank B is held, bank A sits at reset
xca0 ha0 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xca1 ha1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xca2 ha2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xca3 ha3 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcb0 hb0 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcb1 hb1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcb2 hb2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcb3 hb3 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25
.ic v(ha0)=1.35 v(ha1)=1.35 v(ha2)=1.35 v(ha3)=1.35
.ic v(hb0)=0.75 v(hb1)=1.2 v(hb2)=0.735 v(hb3)=1.215

xmux ha0 ha1 ha2 ha3 hb0 hb1 hb2 hb3 c0 c1 c2 bank sample vpre bus sel0 sel1 vdd 0 mux
xbuf bus mant nbias vdd 0 buffer
xload mant 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=25

.save v(mant) v(bus) v(hb0) v(hb1) v(hb2) v(hb3) v(sel0) v(sel1)

.control
* range 0 down 225 mV, range 1 up 225 mV, range 2 down 240 mV, range 3 up 240 mV
foreach code 0 1 2 3
  if $code = 1
    alterparam k0=1
  end
  if $code = 2
    alterparam k1=1
  end
  if $code = 3
    alterparam k2=1
  end
  reset
  tran 10p 40n
  meas tran v_read find v(mant) at=12.3n
  meas tran v_final find v(mant) at=40n
  meas tran v_start find v(hb$code) at=0
  meas tran v_held find v(hb$code) at=40n
  meas tran s0 find v(sel0) at=10n
  meas tran s1 find v(sel1) at=10n
  let err = 1000 * abs(v_read - v_final)
  let share = 1000 * (v_held - v_start)
  let offs = 1000 * (v_final - v_held)
  let code_read = floor(s1 / 0.9) * 2 + floor(s0 / 0.9)
  echo "error_mv = $&err"
  echo "sharing_mv = $&share"
  echo "buffer_offset_mv = $&offs"
  echo "range_code = $&code_read"
end
.endc
.end
