ldd core power with the short pattern at one modulation code, delay and amplitude codes at maximum
.include harness.sp
.include stimulus/short.sp
.param modcode=31 dlycode=7 peacode=7 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

.control
set num_threads=1
save i(vsupply) VDD
tran 0.5p 25.2n 0 2p

* the 40 judged bits, after 12 bits of lead-in
meas tran supply_current avg i(vsupply) from=6.8n to=22.8n
meas tran supply_voltage avg v(VDD) from=6.8n to=22.8n
let core_mw = -supply_current * supply_voltage * 1000
print core_mw
.endc
.end
