ldd_dac block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_dac.spice
.param vdd=1.8
.temp 27

* trapezoidal integration rings on the charge of the off steering switches and
* shows a false 5% error for 100 ns after a step down, so gear is used
.option method=gear

* supplies and bias
vdd vdd 0 {vdd}
vddpin vdd vdd_dac 0
iref vdd iref 100u
vcas vcas 0 2.35

* code pins through 1 kohm, edges set in the control block
vmod0 mod0_drv 0 dc 0 pwl(0 0 1 0)
vmod1 mod1_drv 0 dc 0 pwl(0 0 1 0)
vmod2 mod2_drv 0 dc 0 pwl(0 0 1 0)
vmod3 mod3_drv 0 dc 0 pwl(0 0 1 0)
vmod4 mod4_drv 0 dc 0 pwl(0 0 1 0)
vrep rep_drv 0 {vdd}
rmod0 mod0_drv mod0 1k
rmod1 mod1_drv mod1 1k
rmod2 mod2_drv mod2 1k
rmod3 mod3_drv mod3 1k
rmod4 mod4_drv mod4 1k
rrep rep_drv rep_en 1k

xdut vdd_dac 0 iref mod0 mod1 mod2 mod3 mod4 rep_en vcas vbn tail atest swgate ldd_dac

* switch stand-in, on side, gate at the replica on level
vtail tail tail_sw 0
vgate swgate 0 1.5
xsw swdrain swgate tail_sw 0 sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0.0007 nrs=0.0007
xcas out vcas swdrain 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6 nrd=0.0003 nrs=0.0003
vout out 0 1.6

* VBN load: tail gates and three unit tails
cvbn vbn 0 3.7p
xtail1 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test load
vatest atest_load atest 0
ratest vdd atest_load 1k

.control
set num_threads=1
save vdd vtail#branch vatest#branch vddpin#branch vbn tail xdut.vbd xdut.xref xdut.rtail xdut.bd0 xdut.bd1 xdut.bd2 xdut.bd3 xdut.bd4

op
let supply = v(vdd)
set supply = $&supply
destroy all

* static codes
foreach code 0 1 2 3 4 16 31
  let c = $code
  alter vmod0 dc = (c - 2 * floor(c / 2)) * $supply
  alter vmod1 dc = (floor(c / 2) - 2 * floor(c / 4)) * $supply
  alter vmod2 dc = (floor(c / 4) - 2 * floor(c / 8)) * $supply
  alter vmod3 dc = (floor(c / 8) - 2 * floor(c / 16)) * $supply
  alter vmod4 dc = floor(c / 16) * $supply
  op
  let idd = 1e3 * (i(vddpin) + 100u)
  echo "idd_ma_$code = $&idd"
  if $code > 0
    let itail_ma = -1000 * i(vtail)
    let tail_err = 100 * (itail_ma - $code) / $code
    echo "itail_ma_$code = $&itail_ma"
    echo "itail_err_pct_$code = $&tail_err"
  end
  if $code > 0
    let irep_ua = 1e6 * i(vatest)
    let rep_err = 100 * (0.1 * irep_ua - itail_ma) / itail_ma
    echo "irep_ua_$code = $&irep_ua"
    echo "rep_err_pct_$code = $&rep_err"
  end
  if $code = 0
    let vbd_dump = v(xdut.bd4)
    echo "vbd4_dump_v = $&vbd_dump"
  end
  if $code = 31
    let vtail_fs = v(tail)
    let vbd_all = vector(5)
    let vbd_all[0] = v(xdut.bd0)
    let vbd_all[1] = v(xdut.bd1)
    let vbd_all[2] = v(xdut.bd2)
    let vbd_all[3] = v(xdut.bd3)
    let vbd_all[4] = v(xdut.bd4)
    let vbd_min = vecmin(vbd_all)
    let vref_fs = v(xdut.xref)
    let vrep_fs = v(xdut.rtail)
    let vbd_v = v(xdut.vbd)
    let vbn_v = v(vbn)
    echo "vtail_v = $&vtail_fs"
    echo "vds_bit_min_v = $&vbd_min"
    echo "vds_ref_v = $&vref_fs"
    echo "vds_rep_v = $&vrep_fs"
    echo "vbd_v = $&vbd_v"
    echo "vbn_v = $&vbn_v"
  end
  destroy all
end

* headroom, code 31 with the tail pulled down to 0.40 V
let vgate_lo = $supply - 1.2
set vgate_lo = $&vgate_lo
set vgate_hi = $supply
dc vgate $vgate_lo $vgate_hi 5m
let itail = -1000 * i(vtail)
meas dc itail_ma_31_tail040 find itail when v(tail)=0.40
let head_err = 100 * (itail_ma_31_tail040 - 31) / 31
echo "itail_err_pct_31_tail040 = $&head_err"
destroy all

* code steps at 20 ns from a settled start
foreach step 1516 1615 131 3101
  let from = floor($step / 100)
  let to = $step - 100 * from
  set from = $&from
  set to = $&to
  let bit = 0
  while bit < 5
    let weight = 2 ^ bit
    let level0 = (floor(from / weight) - 2 * floor(from / (2 * weight))) * $supply
    let level1 = (floor(to / weight) - 2 * floor(to / (2 * weight))) * $supply
    set level0 = $&level0
    set level1 = $&level1
    set source = vmod$&bit
    alter @{$source}[pwl] = [ 0 $level0 20n $level0 20.083n $level1 ]
    alter $source dc = $level1
    let bit = bit + 1
  end
  op
  let ifinal = -i(vtail)
  set ifinal = $&ifinal
  destroy all

  * the transient starts from the old code
  let bit = 0
  while bit < 5
    let weight = 2 ^ bit
    let level0 = (floor(from / weight) - 2 * floor(from / (2 * weight))) * $supply
    set level0 = $&level0
    set source = vmod$&bit
    alter $source dc = $level0
    let bit = bit + 1
  end
  tran 20p 1u 0 0.1n
  let itail = -i(vtail)
  let err = abs(itail - $ifinal) / $ifinal
  meas tran t1 when err=0.01 fall=last
  meas tran t2 when err=0.02 fall=last
  meas tran err_end find err at=1u
  let settle1 = 1e9 * (t1 - 20n)
  let settle2 = 1e9 * (t2 - 20n)
  let err_end_pct = 100 * err_end
  let vbn0 = vbn[0]
  let vbn_dev = 100 * abs(vbn - vbn0) / vbn0
  let vbn_max = vecmax(vbn_dev)
  let vbd0 = xdut.vbd[0]
  let vbd_dev = 100 * abs(xdut.vbd - vbd0) / vbd0
  let vbd_max = vecmax(vbd_dev)
  echo "settle1_ns_{$from}to{$to} = $&settle1"
  echo "settle2_ns_{$from}to{$to} = $&settle2"
  echo "err_end_pct_{$from}to{$to} = $&err_end_pct"
  echo "vbn_dev_pct_{$from}to{$to} = $&vbn_max"
  echo "vbd_dev_pct_{$from}to{$to} = $&vbd_max"
  destroy all
end
.endc
.end
