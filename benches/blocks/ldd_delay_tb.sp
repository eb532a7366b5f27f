ldd_delay block bench: D's start, DD - D, swing and supply for every DLY code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_dcell.spice
.include ../../build/xschem/ldd_dmux.spice
.include ../../build/xschem/ldd_dint.spice
.include ../../build/xschem/ldd_dload.spice
.include ../../build/xschem/ldd_dwidth.spice
.include ../../build/xschem/ldd_pulse.spice
.include ../../spice/ldd_delay.sp
.param vdd=1.8
.param code=0
.param dly0='code-2*floor(code/2)' dly1='floor(code/2)-2*floor(code/4)' dly2='floor(code/4)'

* supplies, the delay line on its own source
vddl vddl 0 {vdd}
vddp vddp 0 {vdd}

* bench bias
ibias vddp vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* predriver first stage seen as 400 ohm, 0.4 V per side, with its wire estimate
* five zeros, five ones, an isolated zero, three ones, an isolated zero
vdata data 0 pwl(0 0 2.958n 0 3.042n 1 4.958n 1 5.042n 0 5.358n 0 5.442n 1 6.558n 1 6.642n 0 8n 0)
binp inp0 0 v='vdd - 0.4*(1 - v(data))'
binn inn0 0 v='vdd - 0.4*v(data)'
rinp inp0 inp 400
rinn inn0 inn 400
cinp inp 0 15f
cinn inn 0 15f

* codes through 1 kohm
vd0 d0 0 {dly0*vdd}
vd1 d1 0 {dly1*vdd}
vd2 d2 0 {dly2*vdd}
rd0 d0 dly0 1k
rd1 d1 dly1 1k
rd2 d2 dly2 1k

xdut vddl 0 vbn inp inn dly0 dly1 dly2 dp dn ddp ddn ldd_delay

* pulse stage as the load, PEA 7
xload vddp 0 vbn dp dn ddp ddn vddp vddp vddp 0 p pn ldd_pulse

.control
set num_threads=1
save inp inn dp dn ddp ddn vddl#branch
let code = 0
while code < 8
  alterparam code = $&code
  reset
  tran 1p 8n
  let din = v(inp) - v(inn)
  let d = v(dp) - v(dn)
  let dd = v(ddp) - v(ddn)
  meas tran in_rise when din=0 rise=1
  meas tran in_fall when din=0 fall=1
  meas tran d_rise when d=0 rise=1
  meas tran d_fall when d=0 fall=1
  meas tran dd_rise when dd=0 rise=1
  meas tran dd_fall when dd=0 fall=1
  meas tran d_iso when d=0 rise=2
  meas tran dd_iso when dd=0 rise=2
  meas tran dhigh avg v(dp) from=4.6n to=4.9n
  meas tran dlow avg v(dp) from=2.6n to=2.9n
  meas tran ddhigh avg v(ddp) from=4.6n to=4.9n
  meas tran ddlow avg v(ddp) from=2.6n to=2.9n
  meas tran isup avg vddl#branch from=1n to=8n
  let start_ps = 1e12 * (d_rise - in_rise + d_fall - in_fall) / 2
  let width_rise_ps = 1e12 * (dd_rise - d_rise)
  let width_fall_ps = 1e12 * (dd_fall - d_fall)
  let width_isolated_ps = 1e12 * (dd_iso - d_iso)
  let dswing = dhigh - dlow
  let ddswing = ddhigh - ddlow
  let supply_ma = -isup*1e3
  echo "start_ps_code$&code = $&start_ps"
  echo "width_rise_ps_code$&code = $&width_rise_ps"
  echo "width_fall_ps_code$&code = $&width_fall_ps"
  echo "width_isolated_ps_code$&code = $&width_isolated_ps"
  echo "d_swing_v_code$&code = $&dswing"
  echo "dd_swing_v_code$&code = $&ddswing"
  echo "dd_high_v_code$&code = $&ddhigh"
  echo "supply_ma_code$&code = $&supply_ma"
  let code = code + 1
end
.endc
.end
