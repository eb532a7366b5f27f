ldd_predrv block bench, loaded by ldd_switch and the laser loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_predrv.spice
.include ../../build/xschem/ldd_switch.spice
.include ../laser.sp
.param vdd=1.8
.param vld=3.3
.temp 27

* supplies and bias, the predriver on its own supply source
vdd vdd 0 {vdd}
vdd_predrv vdd_predrv 0 {vdd}
vld vld 0 {vld}
iref vdd vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* data 0 0 1 1 1 0 1 0 0 0 0 0, then 1 0 toggling under FORCE_EN, 400 ps bits from 1 ns
* FORCE_EN rises at 5.8 ns, FORCE_VAL at 7.8 ns
.param t0=1n ui=400p ramp=83p low={vdd-0.4}
vdinp dinp_source 0 pwl(0 {low} {t0+2*ui-ramp/2} {low} {t0+2*ui+ramp/2} {vdd} {t0+5*ui-ramp/2} {vdd} {t0+5*ui+ramp/2} {low}
+ {t0+6*ui-ramp/2} {low} {t0+6*ui+ramp/2} {vdd} {t0+7*ui-ramp/2} {vdd} {t0+7*ui+ramp/2} {low}
+ {t0+12*ui-ramp/2} {low} {t0+12*ui+ramp/2} {vdd} {t0+13*ui-ramp/2} {vdd} {t0+13*ui+ramp/2} {low}
+ {t0+14*ui-ramp/2} {low} {t0+14*ui+ramp/2} {vdd} {t0+15*ui-ramp/2} {vdd} {t0+15*ui+ramp/2} {low}
+ {t0+16*ui-ramp/2} {low} {t0+16*ui+ramp/2} {vdd} {t0+17*ui-ramp/2} {vdd} {t0+17*ui+ramp/2} {low}
+ {t0+18*ui-ramp/2} {low} {t0+18*ui+ramp/2} {vdd} {t0+19*ui-ramp/2} {vdd} {t0+19*ui+ramp/2} {low}
+ {t0+20*ui-ramp/2} {low} {t0+20*ui+ramp/2} {vdd} {t0+21*ui-ramp/2} {vdd} {t0+21*ui+ramp/2} {low})
vdinn_offset dinn_offset 0 {2*vdd-0.4}
edinn dinn_source dinn_offset dinp_source 0 -1
rdinp dinp_source dinp 200
rdinn dinn_source dinn 200
vforce_en force_en_source 0 pwl(0 0 {t0+12*ui-50p} 0 {t0+12*ui+50p} {vdd})
vforce_val force_val_source 0 pwl(0 0 {t0+17*ui-50p} 0 {t0+17*ui+50p} {vdd})
rforce_en force_en_source force_en 1k
rforce_val force_val_source force_val 1k

xpredrv vdd_predrv 0 vbn dinp dinn force_en force_val tapp tapn gp gn vld vhi ldd_predrv

* first delay cell on the taps
xdelay_p delay_p tapp delay_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xdelay_n delay_n tapn delay_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
rdelay_p vdd delay_p 400
rdelay_n vdd delay_n 400
idelay delay_tail 0 500u
ctapp tapp 0 20f
ctapn tapn 0 20f

* switch with its dac tail and the laser loads
xswitch vdd 0 vld gp gn tail outp outn vcas ldd_switch
itail tail 0 31m
ctail tail 0 1.5p
xlaser_p vld outp imon_p ldd_laser
xlaser_n vld outn imon_n ldd_laser

* small-signal probes for the gate time constant, GN on and GP off at the operating point
iprobe_on 0 gn dc 0 ac 0
iprobe_off 0 gp dc 0 ac 0

.save v(vdd_predrv) v(dinp) v(dinn) v(tapp) v(tapn) v(gp) v(gn) i(vdd_predrv)

.control
set num_threads=1
tran 1p 9.8n

* stage 3 levels, high after bit 4 and low after bit 11
meas tran gp_high avg v(gp) from=2.75n to=2.95n
meas tran gp_low avg v(gp) from=5.5n to=5.7n
meas tran gn_high avg v(gn) from=5.5n to=5.7n
meas tran gn_low avg v(gn) from=2.75n to=2.95n
let gp_swing = gp_high - gp_low
let gn_swing = gn_high - gn_low
meas tran supply_v avg v(vdd_predrv) from=2.75n to=2.95n
let cm_drop = supply_v - gp_high
let level_20 = gp_low + 0.2*gp_swing
let level_80 = gp_low + 0.8*gp_swing
meas tran gp_rise trig v(gp) val=$&level_20 rise=1 td=1.7n targ v(gp) val=$&level_80 rise=1 td=1.7n
meas tran gp_fall trig v(gp) val=$&level_80 fall=1 td=2.9n targ v(gp) val=$&level_20 fall=1 td=2.9n
let din = v(dinp) - v(dinn)
let gate = v(gp) - v(gn)
meas tran delay_rise trig din val=0 rise=1 td=1.7n targ gate val=0 rise=1 td=1.7n
meas tran delay_fall trig din val=0 fall=1 td=2.9n targ gate val=0 fall=1 td=2.9n

* taps and supply
meas tran tapp_high avg v(tapp) from=2.75n to=2.95n
meas tran tapp_low avg v(tapp) from=5.5n to=5.7n
let tapp_swing = tapp_high - tapp_low
meas tran supply avg i(vdd_predrv) from=1n to=5.8n
let supply_ma = -1000*supply

* forced levels while data toggle
meas tran forced_low_max max gate from=6.2n to=7.7n
meas tran forced_high_min min gate from=8.2n to=9.7n

echo "gp_swing_v = $&gp_swing"
echo "gn_swing_v = $&gn_swing"
echo "cm_drop_v = $&cm_drop"
let gp_rise_ps = 1e12*gp_rise
echo "gp_rise_ps = $&gp_rise_ps"
let gp_fall_ps = 1e12*gp_fall
echo "gp_fall_ps = $&gp_fall_ps"
let delay_rise_ps = 1e12*delay_rise
echo "delay_rise_ps = $&delay_rise_ps"
let delay_fall_ps = 1e12*delay_fall
echo "delay_fall_ps = $&delay_fall_ps"
echo "tapp_swing_v = $&tapp_swing"
echo "supply_ma = $&supply_ma"
echo "forced_low_max_v = $&forced_low_max"
echo "forced_high_min_v = $&forced_high_min"

* gate time constants from the impedance corner
alter @iprobe_on[acmag] = 1
ac dec 50 10meg 100g
meas ac on_dc find vm(gn) at=10meg
let on_corner = on_dc/sqrt(2)
meas ac on_3db when vm(gn)=$&on_corner fall=1
let tau_on = 1/(2*pi*on_3db)
let tau_gate_on_ps = 1e12*tau_on
echo "tau_gate_on_ps = $&tau_gate_on_ps"

alter @iprobe_on[acmag] = 0
alter @iprobe_off[acmag] = 1
ac dec 50 10meg 100g
meas ac off_dc find vm(gp) at=10meg
let off_corner = off_dc/sqrt(2)
meas ac off_3db when vm(gp)=$&off_corner fall=1
let tau_off = 1/(2*pi*off_3db)
let tau_gate_off_ps = 1e12*tau_off
echo "tau_gate_off_ps = $&tau_gate_off_ps"
quit
.endc
.end
