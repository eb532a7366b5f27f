ldd_switch block bench, driven by ldd_predrv into the laser loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_predrv.spice
.include ../../build/xschem/ldd_switch.spice
.include ../laser.sp
.param vdd=1.8
.param vld=3.3
.temp 27

* supplies and bias
vdd vdd 0 {vdd}
vld vld 0 {vld}
iref vdd vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* data 0 0 1 1 1 0 1 0 0 0, 400 ps bits, 50 ps 20-80 edges
.param t0=1n ui=400p ramp=83p low={vdd-0.4}
vdinp dinp_source 0 pwl(0 {low} {t0+2*ui-ramp/2} {low} {t0+2*ui+ramp/2} {vdd} {t0+5*ui-ramp/2} {vdd} {t0+5*ui+ramp/2} {low}
+ {t0+6*ui-ramp/2} {low} {t0+6*ui+ramp/2} {vdd} {t0+7*ui-ramp/2} {vdd} {t0+7*ui+ramp/2} {low})
vdinn dinn_source 0 pwl(0 {vdd} {t0+2*ui-ramp/2} {vdd} {t0+2*ui+ramp/2} {low} {t0+5*ui-ramp/2} {low} {t0+5*ui+ramp/2} {vdd}
+ {t0+6*ui-ramp/2} {vdd} {t0+6*ui+ramp/2} {low} {t0+7*ui-ramp/2} {low} {t0+7*ui+ramp/2} {vdd})
rdinp dinp_source dinp 200
rdinn dinn_source dinn 200
rforce_en 0 force_en 1k
rforce_val 0 force_val 1k

xpredrv vdd 0 vbn dinp dinn force_en force_val tapp tapn gp gn vld vhi ldd_predrv
xdelay_p delay_p tapp delay_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xdelay_n delay_n tapn delay_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
rdelay_p vdd delay_p 400
rdelay_n vdd delay_n 400
idelay delay_tail 0 500u
ctapp tapp 0 20f
ctapn tapn 0 20f

* switch, dac tail and laser loads
xswitch vdd 0 vld gp gn tail switch_p switch_n vcas ldd_switch
itail tail 0 31m
ctail tail 0 1.5p
vsense_p switch_p outp 0
vsense_n switch_n outn 0
xlaser_p vld outp imon_p ldd_laser
xlaser_n vld outn imon_n ldd_laser

.save v(imon_p) v(outp) v(outn) v(vcas) v(tail) v(gp) v(gn) v(xswitch.drain_p) v(xswitch.drain_n)
+ @m.xswitch.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 1p 5.6n

* settled die levels, high after bit 4 and low after bit 9
meas tran die_high avg v(imon_p) from=2.75n to=2.95n
meas tran die_low avg v(imon_p) from=5.3n to=5.5n
let modulation = die_high - die_low
let level_20 = die_low + 0.2*modulation
let level_80 = die_low + 0.8*modulation
meas tran die_rise trig v(imon_p) val=$&level_20 rise=1 td=1.7n targ v(imon_p) val=$&level_80 rise=1 td=1.7n
meas tran die_fall trig v(imon_p) val=$&level_80 fall=1 td=2.9n targ v(imon_p) val=$&level_20 fall=1 td=2.9n

* switch current, channel current of the on-side cascode
let switch = 1000*@m.xswitch.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran switch_high avg switch from=2.75n to=2.95n
meas tran switch_low avg switch from=5.3n to=5.5n
let switch_20 = switch_low + 0.2*(switch_high - switch_low)
let switch_80 = switch_low + 0.8*(switch_high - switch_low)
meas tran switch_rise trig switch val=$&switch_20 rise=1 td=1.7n targ switch val=$&switch_80 rise=1 td=1.7n
meas tran switch_fall trig switch val=$&switch_80 fall=1 td=2.9n targ switch val=$&switch_20 fall=1 td=2.9n

* pad, cascode gate and stack
meas tran pad_min_p min v(outp)
meas tran pad_min_n min v(outn)
meas tran vcas_avg avg v(vcas) from=1n to=5.6n
meas tran tail_on avg v(tail) from=2.75n to=2.95n
meas tran drain_on avg v(xswitch.drain_p) from=2.75n to=2.95n
meas tran drain_off avg v(xswitch.drain_p) from=5.3n to=5.5n

* largest voltage across any two terminals of the thin-oxide pair, bulk at ground
let drain_p = v(xswitch.drain_p)
let drain_n = v(xswitch.drain_n)
let worst = abs(drain_p)
let across = abs(drain_n)
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(drain_p - v(tail))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(drain_n - v(tail))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(drain_p - v(gp))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(drain_n - v(gn))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(v(gp) - v(tail))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(v(gn) - v(tail))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(v(gp))
let worst = worst*(worst ge across) + across*(across gt worst)
let across = abs(v(gn))
let worst = worst*(worst ge across) + across*(across gt worst)
meas tran thin_oxide_max max worst
let drains = drain_p*(drain_p ge drain_n) + drain_n*(drain_n gt drain_p)
meas tran drain_max max drains

echo "die_high_ma = $&die_high"
echo "die_low_ma = $&die_low"
echo "modulation_ma = $&modulation"
let die_rise_ps = 1e12*die_rise
echo "die_rise_ps = $&die_rise_ps"
let die_fall_ps = 1e12*die_fall
echo "die_fall_ps = $&die_fall_ps"
let switch_rise_ps = 1e12*switch_rise
echo "switch_rise_ps = $&switch_rise_ps"
let switch_fall_ps = 1e12*switch_fall
echo "switch_fall_ps = $&switch_fall_ps"
echo "pad_min_v = $&pad_min_p"
echo "pad_min_dummy_v = $&pad_min_n"
echo "vcas_v = $&vcas_avg"
echo "tail_v = $&tail_on"
echo "drain_on_v = $&drain_on"
echo "drain_off_v = $&drain_off"
echo "drain_max_v = $&drain_max"
echo "thin_oxide_max_v = $&thin_oxide_max"
quit
.endc
.end
