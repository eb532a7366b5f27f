ldd ring after one edge each way, with the pulse and without it
.include harness.sp
.param modcode=31 dlycode=4 peacode=7 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* low to 3 ns, high to 6 ns, then low
vdinp dinp_source 0 pwl(0 {vdd-0.4} 2.958n {vdd-0.4} 3.042n {vdd} 5.958n {vdd} 6.042n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd} 2.958n {vdd} 3.042n {vdd-0.4} 5.958n {vdd-0.4} 6.042n {vdd})

.control
set num_threads=1
save IMONP OUTP xdut.xcore.xpulse.xp xdut.xcore.xpulse.xn xdut.dp xdut.dn xdut.ddp xdut.ddn
set stress_worst = 0

* 8 stands for the pulse turned off, 7 is full amplitude at the delay code
* of the tt sweep, and 0 is run for the pulse stage's stress alone
foreach code 8 7 0
  if $code = 8
    alterparam pe_off=1
  else
    alterparam pe_off=0
    alterparam peacode=$code
  end
  reset
  tran 1p 9n 0 2p

  * pulse pairs, drains against bulk and gates
  let xp = v(xdut.xcore.xpulse.xp)
  let xn = v(xdut.xcore.xpulse.xn)
  let stress = abs(xp)
  let stress = stress + (abs(xn) - stress) * (abs(xn) gt stress)
  let stress = stress + (abs(xp - v(xdut.dp)) - stress) * (abs(xp - v(xdut.dp)) gt stress)
  let stress = stress + (abs(xn - v(xdut.dn)) - stress) * (abs(xn - v(xdut.dn)) gt stress)
  let stress = stress + (abs(xn - v(xdut.ddp)) - stress) * (abs(xn - v(xdut.ddp)) gt stress)
  let stress = stress + (abs(xp - v(xdut.ddn)) - stress) * (abs(xp - v(xdut.ddn)) gt stress)
  meas tran stress_max max stress
  if stress_max > $stress_worst
    set stress_worst = $&stress_max
  end

  * overshoot after the rising and the falling laser current
  meas tran low find v(IMONP) at=2.9n
  meas tran high find v(IMONP) at=5.9n
  meas tran peak max v(IMONP) from=3n to=4.5n
  meas tran trough min v(IMONP) from=6n to=7.5n
  meas tran pad_min min v(OUTP) from=3n to=6n
  let swing = high - low
  let over_rise = 100 * (peak - high) / swing
  let over_fall = 100 * (low - trough) / swing
  let overshoot = over_rise
  if over_fall > over_rise
    let overshoot = over_fall
  end
  echo pulse code $code: overshoot rise $&over_rise fall $&over_fall %, pad minimum $&pad_min V
  if $code = 8
    set off_value = $&overshoot
    let overshoot_off_pct = overshoot
    print overshoot_off_pct
  end
  if $code = 7
    let overshoot_pct = overshoot
    let pulse_gain_pct = $off_value - overshoot
    let pad_min_v = pad_min
    print overshoot_pct pulse_gain_pct pad_min_v
  end
end
let pulse_thin_max_v = $stress_worst
print pulse_thin_max_v
.endc
.end
