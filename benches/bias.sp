ldd bias points and thin-oxide stress at both ends of the laser rail
.include harness.sp
.param modcode=31 dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* held high to 3 ns, then held low
vdinp dinp_source 0 pwl(0 {vdd} 2.958n {vdd} 3.042n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd-0.4} 2.958n {vdd-0.4} 3.042n {vdd})

* threshold of the off switch device, read on a bench copy held at its
* terminal voltages so that it loads nothing
eprobe_gate probe_gate 0 xdut.gn 0 1
eprobe_source probe_source 0 xdut.tail 0 1
eprobe_drain probe_drain 0 xdut.xcore.xswitch.drain_n 0 1
xprobe probe_drain probe_gate probe_source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40
+ ad=2.9*20 as=2.9*21 pd=2*20*(10+0.29) ps=2*21*(10+0.29)

.control
set num_threads=1
set vcas_min = 1e9
set vcas_max = -1e9
set tail_min = 1e9
set headroom_min = 1e9
set off_max = -1e9
set margin_min = 1e9
set thin_max = -1e9
foreach rail 3.0 3.6
  alterparam vld=$rail
  reset

  * a device parameter's save does not outlive reset
  save xdut.vcas xdut.tail xdut.gp xdut.gn xdut.xcore.xswitch.drain_p xdut.xcore.xswitch.drain_n
  save @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
  tran 1p 6n 0 4p
  let drain_p = v(xdut.xcore.xswitch.drain_p)
  let drain_n = v(xdut.xcore.xswitch.drain_n)

  * settled, laser side on
  meas tran vcas find v(xdut.vcas) at=2.9n
  meas tran tail find v(xdut.tail) at=2.9n
  meas tran on_drain find drain_p at=2.9n
  meas tran off_drain find drain_n at=2.9n
  meas tran off_gate find v(xdut.gn) at=2.9n
  let threshold = @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
  meas tran off_vth find threshold at=2.9n
  let headroom = on_drain - tail
  let margin = off_vth - (off_gate - tail)
  echo laser rail $rail V: vcas $&vcas tail $&tail on drain $&on_drain off drain $&off_drain off margin $&margin

  * thin-oxide pair, every terminal against bulk and gate, over both edges
  let stress = abs(drain_p)
  let stress = stress + (abs(drain_n) - stress) * (abs(drain_n) gt stress)
  let stress = stress + (abs(v(xdut.gp)) - stress) * (abs(v(xdut.gp)) gt stress)
  let stress = stress + (abs(v(xdut.gn)) - stress) * (abs(v(xdut.gn)) gt stress)
  let stress = stress + (abs(drain_p - v(xdut.gp)) - stress) * (abs(drain_p - v(xdut.gp)) gt stress)
  let stress = stress + (abs(drain_n - v(xdut.gn)) - stress) * (abs(drain_n - v(xdut.gn)) gt stress)
  let stress = stress + (abs(drain_p - v(xdut.tail)) - stress) * (abs(drain_p - v(xdut.tail)) gt stress)
  let stress = stress + (abs(drain_n - v(xdut.tail)) - stress) * (abs(drain_n - v(xdut.tail)) gt stress)
  meas tran stress_max max stress

  if vcas < $vcas_min
    set vcas_min = $&vcas
  end
  if vcas > $vcas_max
    set vcas_max = $&vcas
  end
  if tail < $tail_min
    set tail_min = $&tail
  end
  if headroom < $headroom_min
    set headroom_min = $&headroom
  end
  if off_drain > $off_max
    set off_max = $&off_drain
  end
  if margin < $margin_min
    set margin_min = $&margin
  end
  if stress_max > $thin_max
    set thin_max = $&stress_max
  end
end
let vcas_min_v = $vcas_min
let vcas_max_v = $vcas_max
let tail_min_v = $tail_min
let headroom_min_v = $headroom_min
let off_drain_max_v = $off_max
let off_margin_min_v = $margin_min
let thin_max_v = $thin_max
print vcas_min_v vcas_max_v tail_min_v headroom_min_v off_drain_max_v off_margin_min_v thin_max_v
.endc
.end
