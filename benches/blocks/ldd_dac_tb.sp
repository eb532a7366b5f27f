ldd_dac block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ldd_dac.spice
.param vdd=1.8
.temp 27

* supplies and bias
vdd vdd 0 {vdd}
vddpin vdd vdd_dac 0
iref vdd iref 100u
vcas vcas 0 2.7

* code pins through 1 kohm, MOD 15 to 16 at 20 ns
.param tstep=20n
vmod0 mod0_drv 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+83p} 0)
vmod1 mod1_drv 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+83p} 0)
vmod2 mod2_drv 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+83p} 0)
vmod3 mod3_drv 0 dc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+83p} 0)
vmod4 mod4_drv 0 dc 0 pwl(0 0 {tstep} 0 {tstep+83p} {vdd})
vrep rep_drv 0 {vdd}
rmod0 mod0_drv mod0 1k
rmod1 mod1_drv mod1 1k
rmod2 mod2_drv mod2 1k
rmod3 mod3_drv mod3 1k
rmod4 mod4_drv mod4 1k
rrep rep_drv rep_en 1k

xdut vdd_dac 0 iref mod0 mod1 mod2 mod3 mod4 rep_en vcas vbn tail atest ldd_dac

* switch stand-in, on side
vtail tail tail_sw 0
vgate swgate 0 {vdd-0.2}
xsw swdrain swgate tail_sw 0 sky130_fd_pr__nfet_01v8 W=320 L=0.15 nf=32 ad=48.4 as=52.2 pd=666 ps=700 nrd=0.001 nrs=0.001
xcas out vcas swdrain 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=40 ad=152 as=152 pd=2040 ps=2040 nrd=0.0003 nrs=0.0003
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
save vdd vtail#branch vatest#branch vddpin#branch vbn tail xdut.rtail xdut.xref xdut.vbd xdut.iref

* static codes
op
let supply = v(vdd)
set supply = $&supply
destroy all
foreach code 1 4 16 31
  let c = $code
  let b0 = (c - 2 * floor(c / 2)) * $supply
  let b1 = (floor(c / 2) - 2 * floor(c / 4)) * $supply
  let b2 = (floor(c / 4) - 2 * floor(c / 8)) * $supply
  let b3 = (floor(c / 8) - 2 * floor(c / 16)) * $supply
  let b4 = floor(c / 16) * $supply
  alter vmod0 dc = b0
  alter vmod1 dc = b1
  alter vmod2 dc = b2
  alter vmod3 dc = b3
  alter vmod4 dc = b4
  op
  let itail = -i(vtail)
  let itail_ma = 1000 * itail
  let tail_err = 100 * (itail_ma - $code) / $code
  echo "itail_ma_$code = $&itail_ma"
  echo "itail_err_pct_$code = $&tail_err"
  if $code > 1
    let irep = i(vatest)
    let irep_ua = 1e6 * irep
    let rep_err = 100 * (100 * irep - itail) / itail
    echo "irep_ua_$code = $&irep_ua"
    echo "rep_err_pct_$code = $&rep_err"
  end
  if $code = 31
    let vtail_fs = v(tail)
    let vrep_fs = v(xdut.rtail)
    let vref_fs = v(xdut.xref)
    let vbn_v = v(vbn)
    let vbd_v = v(xdut.vbd)
    let idd = 1e6 * (i(vddpin) + 100u)
    echo "vtail_v = $&vtail_fs"
    echo "vds_bit_min_v = $&vtail_fs"
    echo "vds_ref_v = $&vref_fs"
    echo "vds_rep_v = $&vrep_fs"
    echo "vbd_v = $&vbd_v"
    echo "vbn_v = $&vbn_v"
    echo "idd_ua = $&idd"
  end
  destroy all
end

* code step, MOD 15 to 16
alter vmod0 dc = 0
alter vmod1 dc = 0
alter vmod2 dc = 0
alter vmod3 dc = 0
alter vmod4 dc = $supply
op
let ifinal = -i(vtail)
set ifinal = $&ifinal
destroy all
tran 0.2n 5u 0 5n
let err = abs(-i(vtail) - $ifinal) / $ifinal
meas tran t_settle when err=0.01 fall=last
let settle_ns = 1e9 * (t_settle - 20n)
let vbn0 = vbn[0]
let vbn_dev = 100 * abs(vbn - vbn0) / vbn0
meas tran vbn_excursion max vbn_dev
let ifinal_ma = 1000 * $ifinal
echo "itail_final_ma_16 = $&ifinal_ma"
echo "settle_ns = $&settle_ns"
let itail_t = -1000 * i(vtail)
meas tran i_100n find itail_t at=120n
meas tran i_500n find itail_t at=520n
meas tran i_1u find itail_t at=1.02u
meas tran i_2u find itail_t at=2.02u
meas tran i_4u find itail_t at=4.02u
let vbn_exc = vbn_excursion
echo "vbn_excursion_pct = $&vbn_exc"
.endc
.end
