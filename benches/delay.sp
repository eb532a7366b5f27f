ldd delay line, D's start and DD - D for every delay code
.include harness.sp
.param modcode=31 dlycode=0 peacode=7 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* five zeros, five ones, an isolated zero, five ones, five zeros, an isolated one
* edges at 4.0 (rise), 6.0 (fall), 6.4 (rise), 8.4 (fall), 10.4 (rise) and 10.8 ns (fall)
vdinp dinp_source 0 pwl(0 {vdd-0.4} 3.958n {vdd-0.4} 4.042n {vdd} 5.958n {vdd} 6.042n {vdd-0.4}
+ 6.358n {vdd-0.4} 6.442n {vdd} 8.358n {vdd} 8.442n {vdd-0.4} 10.358n {vdd-0.4} 10.442n {vdd}
+ 10.758n {vdd} 10.842n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd} 3.958n {vdd} 4.042n {vdd-0.4} 5.958n {vdd-0.4} 6.042n {vdd}
+ 6.358n {vdd} 6.442n {vdd-0.4} 8.358n {vdd-0.4} 8.442n {vdd} 10.358n {vdd} 10.442n {vdd-0.4}
+ 10.758n {vdd-0.4} 10.842n {vdd})

.control
set num_threads=1
save DINP DINN IMONP xdut.dp xdut.dn xdut.ddp xdut.ddn
set ok = 1
set step_max = -1e9
set step_min = 1e9
set width_min = 1e9
set width_max = -1e9
set swing_min = 1e9

foreach code 0 1 2 3 4 5 6 7
  alterparam dlycode=$code
  reset
  tran 1p 11.7n 0 2p
  let din = v(DINP) - v(DINN)
  let d = v(xdut.dp) - v(xdut.dn)
  let dd = v(xdut.ddp) - v(xdut.ddn)

  * a failed measure keeps -1
  let in0 = -1
  let in1 = -1
  let in2 = -1
  let in3 = -1
  let in4 = -1
  let in5 = -1
  let d0 = -1
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  let d5 = -1
  let dd0 = -1
  let dd1 = -1
  let dd2 = -1
  let dd3 = -1
  let dd4 = -1
  let dd5 = -1
  let laser_rise = -1
  let laser_fall = -1

  * crossings of the data input, D and DD
  meas tran in0 when din=0 rise=1 td=3.9n
  meas tran in1 when din=0 fall=1 td=5.9n
  meas tran in2 when din=0 rise=1 td=6.3n
  meas tran in3 when din=0 fall=1 td=8.3n
  meas tran in4 when din=0 rise=1 td=10.3n
  meas tran in5 when din=0 fall=1 td=10.7n
  meas tran d0 when d=0 rise=1 td=3.9n
  meas tran d1 when d=0 fall=1 td=5.9n
  meas tran d2 when d=0 rise=1 td=6.3n
  meas tran d3 when d=0 fall=1 td=8.3n
  meas tran d4 when d=0 rise=1 td=10.3n
  meas tran d5 when d=0 fall=1 td=10.7n
  meas tran dd0 when dd=0 rise=1 td=3.9n
  meas tran dd1 when dd=0 fall=1 td=5.9n
  meas tran dd2 when dd=0 rise=1 td=6.3n
  meas tran dd3 when dd=0 fall=1 td=8.3n
  meas tran dd4 when dd=0 rise=1 td=10.3n
  meas tran dd5 when dd=0 fall=1 td=10.7n

  * laser-die current at mid-level after the long runs
  meas tran laser_low find v(IMONP) at=3.95n
  meas tran laser_high find v(IMONP) at=5.95n
  let laser_mid = (laser_low + laser_high) / 2
  meas tran laser_rise when v(IMONP)=$&laser_mid rise=1 td=3.95n
  meas tran laser_fall when v(IMONP)=$&laser_mid fall=1 td=5.95n

  * swing reached after the isolated zero and the isolated one
  meas tran d_high find d at=5.95n
  meas tran d_low find d at=10.35n
  meas tran d_dip min d from=6.0n to=7.2n
  meas tran d_peak max d from=10.4n to=11.6n
  meas tran dd_high find dd at=5.95n
  meas tran dd_low find dd at=10.35n
  meas tran dd_dip min dd from=6.0n to=7.4n
  meas tran dd_peak max dd from=10.4n to=11.7n

  let times = vector(20)
  let times[0] = in0
  let times[1] = in1
  let times[2] = in2
  let times[3] = in3
  let times[4] = in4
  let times[5] = in5
  let times[6] = d0
  let times[7] = d1
  let times[8] = d2
  let times[9] = d3
  let times[10] = d4
  let times[11] = d5
  let times[12] = dd0
  let times[13] = dd1
  let times[14] = dd2
  let times[15] = dd3
  let times[16] = dd4
  let times[17] = dd5
  let times[18] = laser_rise
  let times[19] = laser_fall
  if vecmin(times) < 0
    echo delay code $code: a crossing was not found
    set ok = 0
  end

  * start after the long runs, mean of both edges
  let start = 1e12 * (d0 - in0 + d1 - in1) / 2
  let start_laser = 1e12 * (d0 - laser_rise + d1 - laser_fall) / 2
  let widths = vector(6)
  let widths[0] = 1e12 * (dd0 - d0)
  let widths[1] = 1e12 * (dd1 - d1)
  let widths[2] = 1e12 * (dd2 - d2)
  let widths[3] = 1e12 * (dd3 - d3)
  let widths[4] = 1e12 * (dd4 - d4)
  let widths[5] = 1e12 * (dd5 - d5)
  let rise_fall = 1e12 * ((d0 - in0) - (d1 - in1))
  let isolated = 1e12 * (d2 - in2 + d5 - in5) / 2 - start
  let swings = vector(4)
  let swings[0] = 100 * (d_high - d_dip) / (d_high - d_low)
  let swings[1] = 100 * (d_peak - d_low) / (d_high - d_low)
  let swings[2] = 100 * (dd_high - dd_dip) / (dd_high - dd_low)
  let swings[3] = 100 * (dd_peak - dd_low) / (dd_high - dd_low)
  let width_low = vecmin(widths)
  let width_high = vecmax(widths)
  let swing_low = vecmin(swings)
  echo delay code $code: start $&start ps after the data, $&start_laser ps against the laser,
  echo "  rise less fall $&rise_fall ps, isolated bits less long runs $&isolated ps,"
  echo "  DD - D $&width_low to $&width_high ps, swing after an isolated bit $&swing_low %"
  if vecmin(times) >= 0
    echo start_dly{$code}_ps = $&start
  end

  if $code = 0
    set start_first = $&start
    set laser_first = $&start_laser
  else
    let step = start - $start_previous
    if step > $step_max
      set step_max = $&step
    end
    if step < $step_min
      set step_min = $&step
    end
  end
  set start_previous = $&start
  set laser_last = $&start_laser
  if width_low < $width_min
    set width_min = $&width_low
  end
  if width_high > $width_max
    set width_max = $&width_high
  end
  if swing_low < $swing_min
    set swing_min = $&swing_low
  end
end

if $ok = 1
  let start_span_ps = $start_previous - $start_first
  let step_max_ps = $step_max
  let step_min_ps = $step_min
  let start_first_ps = $laser_first
  let start_last_ps = $laser_last
  let width_min_ps = $width_min
  let width_max_ps = $width_max
  let swing_isolated_pct = $swing_min
  print start_span_ps step_max_ps step_min_ps start_first_ps start_last_ps
  print width_min_ps width_max_ps swing_isolated_pct
end
.endc
.end
