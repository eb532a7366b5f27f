ldd modulation code 15 to 16 while data run
.include harness.sp
.param modcode=15 modcode_after=16 modstep=8n dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* 000111 at 2.5 Gbit/s from 2 ns, so every run is long enough for the ring
* to die before its last bit is judged
vdinp dinp_source 0 pulse({vdd-0.4} {vdd} 3.15833n 83.33p 83.33p 1.11667n 2.4n)
vdinn dinn_source 0 pulse({vdd} {vdd-0.4} 3.15833n 83.33p 83.33p 1.11667n 2.4n)

.control
set num_threads=1
set wr_singlescale
save IMONP xdut.vbn
tran 1p 60n 0 2p
wrdata codestep_die.txt v(IMONP)

* bias of the other tails, against its value before the step
meas tran vbn_before avg v(xdut.vbn) from=7n to=8n
meas tran vbn_low min v(xdut.vbn) from=8n to=60n
meas tran vbn_high max v(xdut.vbn) from=8n to=60n
let vbn_dev_pct = 100 * (vbn_high - vbn_low) / vbn_before
print vbn_dev_pct
.endc
.end
