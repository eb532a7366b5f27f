ldd core power with prbs7 data, every code at maximum and at modulation code 0
.include harness.sp
.include stimulus/prbs7.sp
.param modcode=31 dlycode=7 peacode=7 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

.control
set num_threads=1
save i(vsupply) VDD
tran 0.5p 64.8n 0 2p

* the judged period of prbs7, after 20 bits of lead-in
meas tran supply_current avg i(vsupply) from=10n to=60.8n
meas tran supply_voltage avg v(VDD) from=10n to=60.8n
let core_mw = -supply_current * supply_voltage * 1000
set core_at_31 = $&core_mw

* an off bit draws nothing, so code 0 must not exceed code 31
alterparam modcode=0
reset
save i(vsupply) VDD
tran 0.5p 64.8n 0 2p
meas tran supply_current_mod0 avg i(vsupply) from=10n to=60.8n
meas tran supply_voltage_mod0 avg v(VDD) from=10n to=60.8n
let core_mod0_mw = -supply_current_mod0 * supply_voltage_mod0 * 1000
let core_mw = $core_at_31
print core_mw core_mod0_mw
.endc
.end
