ldd settled laser-die levels, replica current and forced data
.include harness.sp
.include stimulus/held.sp
.param modcode=31 dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

.control
set num_threads=1
save IMONP ATEST test_supply

* modulation at code 31, replica off
tran 1p 7n 0 4p
meas tran high find v(IMONP) at=3.4n
meas tran low find v(IMONP) at=6.9n
let imod_ma = high - low
print imod_ma
set high31 = $&high
set low31 = $&low
set imod31 = $&imod_ma

* replica at every code against the modulation it copies, from operating
* points with the data held high and then low; REP_EN, the code and the data
* are altered in place, because a reset would put the code back to modcode
meas tran supply find v(test_supply) at=3.4n
let data_high = supply
let data_low = supply - 0.4
set data_high = $&data_high
set data_low = $&data_low
set pin_high = $&supply
alter vrep_en dc = $pin_high

* the first plain Newton attempt never converges here, so each operating
* point goes straight to gmin stepping, with the same levels in a quarter
* fewer iterations
option noopiter
set worst = 0
set worst_code = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = 0
  while bit < 5
    let weight = 2 ^ bit
    let level = (floor($code / weight) - 2 * floor($code / (2 * weight))) * $pin_high
    set level = $&level
    set source = vmod$&bit
    alter @{$source}[pwl] = [ 0 $level 1 $level ]
    let bit = bit + 1
  end

  alter @vdinp[pwl] = [ 0 $data_high 1 $data_high ]
  alter @vdinn[pwl] = [ 0 $data_low 1 $data_low ]
  op
  let high = v(IMONP)
  let atest = v(ATEST)
  let replica_ma = v(test_supply) - atest
  print high atest
  set high = $&high
  set replica = $&replica_ma

  alter @vdinp[pwl] = [ 0 $data_low 1 $data_low ]
  alter @vdinn[pwl] = [ 0 $data_high 1 $data_high ]
  op
  let low = v(IMONP)
  print low
  let error_pct = 100 * (100 * $replica / ($high - low) - 1)
  echo replica at code $code: $replica mA, modulation $high - $&low mA, error $&error_pct %
  if abs(error_pct) > abs($worst)
    set worst = $&error_pct
    set worst_code = $code
  end
end
let rep_err_pct = $worst
echo worst replica error at code $worst_code
print rep_err_pct

* forced high and low while data toggle, against the held levels
alterparam modcode=31
alterparam rep_en=0
alterparam force_en=1
alterparam force_val=1
reset
tran 1p 11.2n 0 4p
meas tran forced_min min v(IMONP) from=8n to=11.2n
meas tran forced_max max v(IMONP) from=8n to=11.2n
let force_high_err_pct = 100 * (forced_min - $high31) / $imod31
let ripple_high = forced_max - forced_min
print force_high_err_pct
set ripple_high = $&ripple_high
alterparam force_val=0
reset
tran 1p 11.2n 0 4p
meas tran forced_min min v(IMONP) from=8n to=11.2n
meas tran forced_max max v(IMONP) from=8n to=11.2n
let force_low_err_pct = 100 * (forced_max - $low31) / $imod31
let ripple = forced_max - forced_min
if ripple < $ripple_high
  let ripple = $ripple_high
end
let force_ripple_pct = 100 * ripple / $imod31
print force_low_err_pct force_ripple_pct
.endc
.end
