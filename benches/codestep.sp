ldd modulation code steps, 15 to 16 while data run, 0 to 31 and back with data held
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
set vbn_dev = $&vbn_dev_pct

* full code steps with the laser side forced on, judged to 2% of the final
* die current
alterparam modcode=0
alterparam modcode_after=31
alterparam modstep=100n
alterparam force_en=1
alterparam force_val=1
reset
save IMONP
tran 20p 1.6u 0 200p
meas tran up_final avg v(IMONP) from=1.5u to=1.6u
let up_band = abs(v(IMONP) - up_final) - 0.02 * up_final
meas tran up_last when up_band=0 cross=last
let up_settle_ns = (up_last - 100e-9) * 1e9
set up_settle = $&up_settle_ns

alterparam modcode=31
alterparam modcode_after=0
reset
save IMONP
tran 20p 1.6u 0 200p
meas tran down_final avg v(IMONP) from=1.5u to=1.6u
let down_band = abs(v(IMONP) - down_final) - 0.02 * down_final
meas tran down_last when down_band=0 cross=last
let down_settle_ns = (down_last - 100e-9) * 1e9
let vbn_dev_pct = $vbn_dev
let up_settle_ns = $up_settle
print vbn_dev_pct up_settle_ns down_settle_ns
.endc
.end
