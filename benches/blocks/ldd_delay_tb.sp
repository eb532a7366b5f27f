ldd_delay block bench: DD - D for every DLY code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_dcell.spice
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

* predriver first stage seen as 400 ohm, 0.4 V per side, 50 ps 20-80%
vdata data 0 pwl(0 0 1n 0 1.083n 1 2.2n 1 2.283n 0 3n 0 3.083n 1 3.4n 1 3.483n 0 5n 0)
binp inp0 0 v='vdd - 0.4*(1 - v(data))'
binn inn0 0 v='vdd - 0.4*v(data)'
rinp inp0 inp 400
rinn inn0 inn 400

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
save dp dn ddp ddn vddl#branch
let code = 0
while code < 8
  alterparam code = $&code
  reset
  tran 2p 5n
  let d = v(dp) - v(dn)
  let dd = v(ddp) - v(ddn)
  meas tran trise trig d val=0 rise=1 targ dd val=0 rise=1
  meas tran tfall trig d val=0 fall=1 targ dd val=0 fall=1
  meas tran dhigh avg v(dp) from=1.8n to=2.2n
  meas tran dlow avg v(dp) from=0.6n to=1n
  meas tran ddhigh avg v(ddp) from=1.8n to=2.2n
  meas tran ddlow avg v(ddp) from=0.6n to=1n
  meas tran isup avg vddl#branch from=0.5n to=5n
  let rise_ps = trise*1e12
  let fall_ps = tfall*1e12
  let dswing = dhigh - dlow
  let ddswing = ddhigh - ddlow
  let supply_ma = -isup*1e3
  echo "dd_minus_d_rise_ps_code$&code = $&rise_ps"
  echo "dd_minus_d_fall_ps_code$&code = $&fall_ps"
  echo "d_swing_v_code$&code = $&dswing"
  echo "dd_swing_v_code$&code = $&ddswing"
  echo "dd_high_v_code$&code = $&ddhigh"
  echo "supply_ma_code$&code = $&supply_ma"
  let code = code + 1
end
.endc
.end
