ldd ring after one edge each way, with the pulse and without it
.include harness.sp
.param modcode=31 dlycode=1 peacode=3 pe_off=1 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* low to 3 ns, high to 6 ns, then low
vdinp dinp_source 0 pwl(0 {vdd-0.4} 2.958n {vdd-0.4} 3.042n {vdd} 5.958n {vdd} 6.042n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd} 2.958n {vdd} 3.042n {vdd-0.4} 5.958n {vdd-0.4} 6.042n {vdd})

.control
set num_threads=1
save IMONP OUTP xdut.xcore.xpulse.xp xdut.xcore.xpulse.xn xdut.dp xdut.dn xdut.ddp xdut.ddn

* pulse off
tran 1p 9n 0 2p
meas tran low find v(IMONP) at=2.9n
meas tran high find v(IMONP) at=5.9n
meas tran peak max v(IMONP) from=3n to=4.5n
meas tran trough min v(IMONP) from=6n to=7.5n
let swing = high - low
let over_rise = 100 * (peak - high) / swing
let over_fall = 100 * (low - trough) / swing
let overshoot_off_pct = over_rise
if over_fall > over_rise
  let overshoot_off_pct = over_fall
end
meas tran pad_min_off_v min v(OUTP) from=3n to=6n
print overshoot_off_pct over_rise over_fall
set off_value = $&overshoot_off_pct

* pulse pairs, drains against bulk and gates
let xp = v(xdut.xcore.xpulse.xp)
let xn = v(xdut.xcore.xpulse.xn)
let stress = abs(xp)
let stress = stress + (abs(xn) - stress) * (abs(xn) gt stress)
let stress = stress + (abs(xp - v(xdut.dp)) - stress) * (abs(xp - v(xdut.dp)) gt stress)
let stress = stress + (abs(xn - v(xdut.dn)) - stress) * (abs(xn - v(xdut.dn)) gt stress)
let stress = stress + (abs(xn - v(xdut.ddp)) - stress) * (abs(xn - v(xdut.ddp)) gt stress)
let stress = stress + (abs(xp - v(xdut.ddn)) - stress) * (abs(xp - v(xdut.ddn)) gt stress)
meas tran stress_off max stress
set stress_off = $&stress_off

* pulse on, at the codes of the tt sweep
alterparam pe_off=0
reset
tran 1p 9n 0 2p
meas tran low find v(IMONP) at=2.9n
meas tran high find v(IMONP) at=5.9n
meas tran peak max v(IMONP) from=3n to=4.5n
meas tran trough min v(IMONP) from=6n to=7.5n
let swing = high - low
let over_rise = 100 * (peak - high) / swing
let over_fall = 100 * (low - trough) / swing
let overshoot_pct = over_rise
if over_fall > over_rise
  let overshoot_pct = over_fall
end
let pulse_gain_pct = $off_value - overshoot_pct
meas tran pad_min_v min v(OUTP) from=3n to=6n
print overshoot_pct over_rise over_fall pulse_gain_pct
let xp = v(xdut.xcore.xpulse.xp)
let xn = v(xdut.xcore.xpulse.xn)
let stress = abs(xp)
let stress = stress + (abs(xn) - stress) * (abs(xn) gt stress)
let stress = stress + (abs(xp - v(xdut.dp)) - stress) * (abs(xp - v(xdut.dp)) gt stress)
let stress = stress + (abs(xn - v(xdut.dn)) - stress) * (abs(xn - v(xdut.dn)) gt stress)
let stress = stress + (abs(xn - v(xdut.ddp)) - stress) * (abs(xn - v(xdut.ddp)) gt stress)
let stress = stress + (abs(xp - v(xdut.ddn)) - stress) * (abs(xp - v(xdut.ddn)) gt stress)
meas tran stress_on max stress
let pulse_thin_max_v = stress_on
if $stress_off > stress_on
  let pulse_thin_max_v = $stress_off
end
print pulse_thin_max_v
.endc
.end
