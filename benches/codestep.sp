ldd modulation code 15 to 16 while data run
.include harness.sp
.param modcode=15 modcode_after=16 modstep=8n dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3
.include stimulus/prbs7.sp

.control
set num_threads=1
set wr_singlescale
save IMONP xdut.vbn
tran 1p 34n 0 2p
wrdata codestep_die.txt v(IMONP)

* bias of the other tails, against its value before the step
meas tran vbn_before avg v(xdut.vbn) from=7n to=8n
meas tran vbn_low min v(xdut.vbn) from=8n to=34n
meas tran vbn_high max v(xdut.vbn) from=8n to=34n
let vbn_dev_pct = 100 * (vbn_high - vbn_low) / vbn_before
print vbn_dev_pct
.endc
.end
