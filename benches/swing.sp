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

* replica at codes 4, 16 and 31 against the modulation it copies
set worst = 0
foreach code 4 16 31
  alterparam modcode=$code
  alterparam rep_en=1
  reset
  tran 1p 7n 0 4p
  meas tran high find v(IMONP) at=3.4n
  meas tran low find v(IMONP) at=6.9n
  meas tran atest find v(ATEST) at=3.4n
  meas tran supply find v(test_supply) at=3.4n
  let replica_ma = supply - atest
  let error_pct = 100 * (100 * replica_ma / (high - low) - 1)
  echo replica at code $code: $&replica_ma mA, modulation $&high - $&low mA
  if abs(error_pct) > abs($worst)
    set worst = $&error_pct
  end
end
let rep_err_pct = $worst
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
