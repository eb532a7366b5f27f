ldd pulse window, dd against d, for every delay code
.include harness.sp
.param modcode=31 dlycode=0 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* 0011 at 2.5 Gbit/s from 2 ns: rising edges at 2.8 and 4.4 ns, falling at 3.6 and 5.2 ns
vdinp dinp_source 0 pwl(0 {vdd-0.4} 2.758n {vdd-0.4} 2.842n {vdd} 3.558n {vdd} 3.642n {vdd-0.4}
+ 4.358n {vdd-0.4} 4.442n {vdd} 5.158n {vdd} 5.242n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd} 2.758n {vdd} 2.842n {vdd-0.4} 3.558n {vdd-0.4} 3.642n {vdd}
+ 4.358n {vdd} 4.442n {vdd-0.4} 5.158n {vdd-0.4} 5.242n {vdd})

.control
set num_threads=1
save xdut.dp xdut.dn xdut.ddp xdut.ddn
set first = 0
set previous = 0
set step_max = 0
set step_min = 1e9
foreach code 0 1 2 3 4 5 6 7
  alterparam dlycode=$code
  reset
  tran 1p 6.4n 0 2p
  let d = v(xdut.dp) - v(xdut.dn)
  let dd = v(xdut.ddp) - v(xdut.ddn)
  meas tran d_rise when d=0 rise=2
  meas tran dd_rise when dd=0 rise=2
  meas tran d_fall when d=0 fall=2
  meas tran dd_fall when dd=0 fall=2
  let window_ps = 1e12 * (dd_rise - d_rise + dd_fall - d_fall) / 2
  let skew_ps = 1e12 * ((dd_rise - d_rise) - (dd_fall - d_fall))
  echo delay code $code: dd - d $&window_ps ps, rise against fall $&skew_ps ps
  if $code = 0
    set first = $&window_ps
  else
    let step = window_ps - $previous
    if step > $step_max
      set step_max = $&step
    end
    if step < $step_min
      set step_min = $&step
    end
  end
  set previous = $&window_ps
end
let window_min_ps = $first
let window_max_ps = $previous
let step_max_ps = $step_max
let step_min_ps = $step_min
print window_min_ps window_max_ps step_max_ps step_min_ps
.endc
.end
