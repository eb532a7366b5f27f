ldd_dac full-scale mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/xschem/ldd_dac.spice
.param vdd=1.62
.temp 27

vdd vdd 0 {vdd}
vddpin vdd vdd_dac 0
iref vdd iref 100u
vcas vcas 0 2.35

* MOD 31, replica off
vcode code_drv 0 {vdd}
vrep rep_drv 0 0
rmod0 code_drv mod0 1k
rmod1 code_drv mod1 1k
rmod2 code_drv mod2 1k
rmod3 code_drv mod3 1k
rmod4 code_drv mod4 1k
rrep rep_drv rep_en 1k

xdut vdd_dac 0 iref mod0 mod1 mod2 mod3 mod4 rep_en vcas vbn tail atest swgate ldd_dac
ratest vdd atest 1k
cvbn vbn 0 3.7p

* switch stand-in, on side, gate at the replica on level
vtail tail tail_sw 0
vgate swgate 0 1.5
xsw swdrain swgate tail_sw 0 sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0.0007 nrs=0.0007
xcas out vcas swdrain 0 sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6 nrd=0.0003 nrs=0.0003
vout out 0 1.6

.control
set num_threads=1
save vtail#branch
setplot const
let samples = 30
let ifs = vector(samples)
let n = 0
while n < samples
  let seed = 1000 + n
  setseed $&seed
  mc_source
  op
  let value = -1000 * i(vtail)
  set value = $&value
  setplot const
  let ifs[n] = $value
  echo "ifs_ma_$&n = $value"
  destroy all
  let n = n + 1
end
let ifs_mean = mean(ifs)
let ifs_sigma = sqrt(mean((ifs - ifs_mean) ^ 2) * samples / (samples - 1))
let sigma_pct = 100 * ifs_sigma / ifs_mean
let err_mean_pct = 100 * (ifs_mean - 31) / 31
let err_hi_pct = 100 * (ifs_mean + 3 * ifs_sigma - 31) / 31
let err_lo_pct = 100 * (ifs_mean - 3 * ifs_sigma - 31) / 31
echo "ifs_mean_ma = $&ifs_mean"
echo "ifs_sigma_pct = $&sigma_pct"
echo "ifs_err_mean_pct = $&err_mean_pct"
echo "ifs_err_plus3s_pct = $&err_hi_pct"
echo "ifs_err_minus3s_pct = $&err_lo_pct"
.endc
.end
