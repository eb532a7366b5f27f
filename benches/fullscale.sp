ldd full-scale modulation current against 31.0 mA nominal
.include harness.sp
.param modcode=31 dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* held high to 3.5 ns, then held low
vdinp dinp_source 0 pwl(0 {vdd} 3.458n {vdd} 3.542n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd-0.4} 3.458n {vdd-0.4} 3.542n {vdd})

.control
set num_threads=1
save IMONP
tran 1p 7n 0 4p
meas tran high find v(IMONP) at=3.4n
meas tran low find v(IMONP) at=6.9n
let ifs_err_pct = 100 * ((high - low) / 31 - 1)
print ifs_err_pct
.endc
.end
