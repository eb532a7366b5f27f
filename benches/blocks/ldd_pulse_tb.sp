ldd_pulse block bench: edge pulses on P-PN through the couplers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_dcell.spice
.include ../../build/xschem/ldd_dmux.spice
.include ../../build/xschem/ldd_dint.spice
.include ../../build/xschem/ldd_dload.spice
.include ../../build/xschem/ldd_dwidth.spice
.include ../../build/xschem/ldd_pulse.spice
.include ../../spice/ldd_delay.sp
.include ../laser.sp
.param vdd=1.8 vld=3.3
.param pea=7 peoff=0
.param pea0='pea-2*floor(pea/2)' pea1='floor(pea/2)-2*floor(pea/4)' pea2='floor(pea/4)'

* supplies, the pulse stage on its own source
vddp vddp 0 {vdd}
vdda vdda 0 {vdd}
vld vld 0 {vld}

* bench bias
ibias vdda vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* data through the delay line at DLY 3
vdata data 0 pwl(0 0 1n 0 1.083n 1 3n 1 3.083n 0 5n 0)
binp inp0 0 v='vdd - 0.4*(1 - v(data))'
binn inn0 0 v='vdd - 0.4*v(data)'
rinp inp0 inp 400
rinn inn0 inn 400
xline vdda 0 vbn inp inn vdda vdda 0 dp dn ddp ddn ldd_delay

* codes through 1 kohm
vp0 c0 0 {pea0*vdd}
vp1 c1 0 {pea1*vdd}
vp2 c2 0 {pea2*vdd}
voff c3 0 {peoff*vdd}
rp0 c0 pea0 1k
rp1 c1 pea1 1k
rp2 c2 pea2 1k
roff c3 pe_off 1k

* pulse stage into 2.5 pF couplers, 0.9 pF and 40 ohm at each output
xdut vddp 0 vbn dp dn ddp ddn pea0 pea1 pea2 pe_off p pn ldd_pulse
xcp outp p sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1 m=1
xcn outn pn sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1 m=1
coutp outp 0 0.9p
coutn outn 0 0.9p
routp outp vac 40
routn outn vac 40
vac vac 0 1.5

* stress copy: a second stage on copies of D and DD, its couplers and the
* snubbers on the bench lasers with an ideal 31 mA switch current
bdp dp2s 0 v=v(dp)
bdn dn2s 0 v=v(dn)
bddp ddp2s 0 v=v(ddp)
bddn ddn2s 0 v=v(ddn)
rdp dp2s dp2 533
rdn dn2s dn2 533
rddp ddp2s ddp2 533
rddn ddn2s ddn2 533
xstress vdda 0 vbn dp2 dn2 ddp2 ddn2 pea0 pea1 pea2 pe_off p2 pn2 ldd_pulse
xcp2 padp p2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1 m=1
xcn2 padn pn2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1 m=1
xsnubcp padp snubp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1 m=1
xsnubrp snubp vdda sky130_fd_pr__res_generic_po w=10 l=24.9 m=1
xsnubcn padn snubn sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mf=1 m=1
xsnubrn snubn vdda sky130_fd_pr__res_generic_po w=10 l=24.9 m=1
xlaserp vld padp imonp ldd_laser
xlasern vld padn imonn ldd_laser
iswp padp 0 pwl(0 0 1.05n 0 1.15n 31m 3.05n 31m 3.15n 0 5n 0)
iswn padn 0 pwl(0 31m 1.05n 31m 1.15n 0 3.05n 0 3.15n 31m 5n 31m)

.control
set num_threads=1
save p pn p2 vddp#branch xstress.xp xstress.xn xstress.ta xstress.tb dp2 dn2 ddp2 ddn2
foreach run 7 3 -1
  if $run < 0
    alterparam pea = 7
    alterparam peoff = 1
    set tag = pe_off
  else
    alterparam pea = $run
    alterparam peoff = 0
    set tag = pea$run
  end
  reset
  tran 2p 5n
  let v = v(p) - v(pn)
  meas tran base avg v from=0.6n to=0.95n
  meas tran settled avg v from=2.6n to=2.95n
  meas tran vmax max v from=1n to=2.5n
  meas tran vmin min v from=3n to=4.5n
  let arise = vmax - base
  let afall = base - vmin
  let hrise = base + arise/2
  let hfall = base - afall/2
  meas tran r1 when v=hrise rise=1 from=1n
  meas tran r2 when v=hrise fall=1 from=1n
  meas tran f1 when v=hfall fall=1 from=3n
  meas tran f2 when v=hfall rise=1 from=3n
  let wrise = (r2 - r1)*1e12
  let wfall = (f2 - f1)*1e12
  meas tran isup avg vddp#branch from=0.5n to=5n
  let supply_ma = -isup*1e3
  let rise_mv = arise*1e3
  let fall_mv = afall*1e3
  let offset_mv = base*1e3
  let settled_mv = settled*1e3
  echo "pulse_rise_mv_$tag = $&rise_mv"
  echo "pulse_fall_mv_$tag = $&fall_mv"
  if $run > 0
    echo "pulse_rise_width_ps_$tag = $&wrise"
    echo "pulse_fall_width_ps_$tag = $&wfall"
  end
  echo "static_offset_mv_$tag = $&offset_mv"
  echo "settled_offset_mv_$tag = $&settled_mv"
  echo "supply_ma_$tag = $&supply_ma"

  * thin-oxide pair devices of the stress copy, every terminal pair, bulk at 0
  let xp = v(xstress.xp)
  let xn = v(xstress.xn)
  let ta = v(xstress.ta)
  let tb = v(xstress.tb)
  let thin_max = vecmax(abs(xp))
  let term = vecmax(abs(xn))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xp - ta))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xn - ta))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xp - tb))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xn - tb))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xn - v(dp2)))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xp - v(dn2)))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xp - v(ddp2)))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(xn - v(ddn2)))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(v(dp2) - ta))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(v(dn2) - ta))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(v(ddp2) - tb))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(v(ddn2) - tb))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(v(dp2)))
  if term > thin_max
    let thin_max = term
  end
  let term = vecmax(abs(v(ddp2)))
  if term > thin_max
    let thin_max = term
  end
  meas tran p2max max v(p2)
  echo "thin_pair_max_v_$tag = $&thin_max"
  echo "p_peak_v_$tag = $&p2max"
end
.endc
.end
