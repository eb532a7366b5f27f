ldd settled laser-die levels and replica current at one modulation code
.include harness.sp
.include stimulus/held.sp
.param modcode=31 dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

.control
set num_threads=1
save IMONP ATEST test_supply
tran 1p 7n 0 4p

* the levels and the replica current as swing.sp takes them
meas tran high find v(IMONP) at=3.4n
meas tran low find v(IMONP) at=6.9n
meas tran atest find v(ATEST) at=3.4n
meas tran supply find v(test_supply) at=3.4n
let imod_ma = high - low
let replica_ma = supply - atest
print imod_ma replica_ma
.endc
.end
