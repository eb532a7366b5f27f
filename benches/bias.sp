ldd bias points, stack margins and thin-oxide stress at both ends of the laser rail
.include harness.sp
.param modcode=31 dlycode=3 peacode=4 pe_off=0 force_en=0 force_val=0 rep_en=0
.param vdd=1.8 vld=3.3

* held high to 3 ns, then held low
vdinp dinp_source 0 pwl(0 {vdd} 2.958n {vdd} 3.042n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd-0.4} 2.958n {vdd-0.4} 3.042n {vdd})

.include probes.sp

.control
set num_threads=1
set tail_low = 1e9
set tail_high = -1e9
set cascode_min = 1e9
set switch_min = 1e9
set headroom_min = 1e9
set bit_min = 1e9
set off_min = 1e9
set thin_max = -1e9
foreach rail 3.0 3.6
  alterparam vld=$rail
  reset

  * a device parameter's save does not outlive reset
  save xdut.tail xdut.gp xdut.gn xdut.vcas outp outn
  save xdut.xcore.xswitch_drain_p xdut.xcore.xswitch_drain_n xdut.xpredrv.pc
  save xdut.xdac.bd0 xdut.xdac.bd1 xdut.xdac.bd2 xdut.xdac.bd3 xdut.xdac.bd4
  save @m.xprobe_switch_p.msky130_fd_pr__nfet_01v8[vth] @m.xprobe_switch_n.msky130_fd_pr__nfet_01v8[vth]
  save @m.xprobe_switch_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_switch_n.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_cascode_p.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xprobe_cascode_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  save @m.xdut.xdac.xmbit0.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xdac.xmbit1.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xdac.xmbit2.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xdac.xmbit3a.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xdac.xmbit4a.msky130_fd_pr__nfet_01v8[vdsat]
  tran 1p 6n 0 4p
  let tail = v(xdut.tail)
  let drain_p = v(xdut.xcore.xswitch_drain_p)
  let drain_n = v(xdut.xcore.xswitch_drain_n)

  * settled levels, laser side on at 2.9 ns and dummy side on at 5.9 ns
  meas tran tail_p find tail at=2.9n
  meas tran tail_n find tail at=5.9n
  let cascode_p = v(outp) - drain_p - @m.xprobe_cascode_p.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let cascode_n = v(outn) - drain_n - @m.xprobe_cascode_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let switch_p = drain_p - tail - @m.xprobe_switch_p.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_n = drain_n - tail - @m.xprobe_switch_n.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran cascode_on_p find cascode_p at=2.9n
  meas tran cascode_on_n find cascode_n at=5.9n
  meas tran switch_on_p find switch_p at=2.9n
  meas tran switch_on_n find switch_n at=5.9n
  meas tran drain_on_p find drain_p at=2.9n
  meas tran drain_on_n find drain_n at=5.9n
  let headroom_p = drain_on_p - tail_p
  let headroom_n = drain_on_n - tail_n

  * bits through the edge, where the tail dips
  let bit0 = v(xdut.xdac.bd0) - @m.xdut.xdac.xmbit0.msky130_fd_pr__nfet_01v8[vdsat]
  let bit1 = v(xdut.xdac.bd1) - @m.xdut.xdac.xmbit1.msky130_fd_pr__nfet_01v8[vdsat]
  let bit2 = v(xdut.xdac.bd2) - @m.xdut.xdac.xmbit2.msky130_fd_pr__nfet_01v8[vdsat]
  let bit3 = v(xdut.xdac.bd3) - @m.xdut.xdac.xmbit3a.msky130_fd_pr__nfet_01v8[vdsat]
  let bit4 = v(xdut.xdac.bd4) - @m.xdut.xdac.xmbit4a.msky130_fd_pr__nfet_01v8[vdsat]
  let bits = bit0
  let bits = bits + (bit1 - bits) * (bit1 lt bits)
  let bits = bits + (bit2 - bits) * (bit2 lt bits)
  let bits = bits + (bit3 - bits) * (bit3 lt bits)
  let bits = bits + (bit4 - bits) * (bit4 lt bits)
  meas tran bit_edge min bits from=2.8n to=3.8n
  meas tran tail_dip min tail from=2.8n to=3.8n


  * off device in both states
  meas tran off_gate find v(xdut.gn) at=2.9n
  let threshold = @m.xprobe_switch_n.msky130_fd_pr__nfet_01v8[vth]
  meas tran off_vth find threshold at=2.9n
  meas tran off_gate_p find v(xdut.gp) at=5.9n
  let threshold_p = @m.xprobe_switch_p.msky130_fd_pr__nfet_01v8[vth]
  meas tran off_vth_p find threshold_p at=5.9n
  let margin = off_vth - (off_gate - tail_p)
  let margin_p = off_vth_p - (off_gate_p - tail_n)
  if margin_p < margin
    let margin = margin_p
  end
  echo laser rail $rail V: tail $&tail_p $&tail_n dip $&tail_dip cascode $&cascode_on_p $&cascode_on_n switch $&switch_on_p $&switch_on_n bits $&bit_edge off $&margin

  * thin-oxide pair, every terminal against bulk and gate, over both edges
  let stress = abs(drain_p)
  let stress = stress + (abs(drain_n) - stress) * (abs(drain_n) gt stress)
  let stress = stress + (abs(v(xdut.gp)) - stress) * (abs(v(xdut.gp)) gt stress)
  let stress = stress + (abs(v(xdut.gn)) - stress) * (abs(v(xdut.gn)) gt stress)
  let stress = stress + (abs(drain_p - v(xdut.gp)) - stress) * (abs(drain_p - v(xdut.gp)) gt stress)
  let stress = stress + (abs(drain_n - v(xdut.gn)) - stress) * (abs(drain_n - v(xdut.gn)) gt stress)
  let stress = stress + (abs(drain_p - tail) - stress) * (abs(drain_p - tail) gt stress)
  let stress = stress + (abs(drain_n - tail) - stress) * (abs(drain_n - tail) gt stress)
  let stress = stress + (abs(v(xdut.xpredrv.pc)) - stress) * (abs(v(xdut.xpredrv.pc)) gt stress)
  meas tran stress_max max stress

  if tail_p < $tail_low
    set tail_low = $&tail_p
  end
  if tail_n < $tail_low
    set tail_low = $&tail_n
  end
  if tail_p > $tail_high
    set tail_high = $&tail_p
  end
  if tail_n > $tail_high
    set tail_high = $&tail_n
  end
  if cascode_on_p < $cascode_min
    set cascode_min = $&cascode_on_p
  end
  if cascode_on_n < $cascode_min
    set cascode_min = $&cascode_on_n
  end
  if switch_on_p < $switch_min
    set switch_min = $&switch_on_p
  end
  if switch_on_n < $switch_min
    set switch_min = $&switch_on_n
  end
  if headroom_p < $headroom_min
    set headroom_min = $&headroom_p
  end
  if headroom_n < $headroom_min
    set headroom_min = $&headroom_n
  end
  if bit_edge < $bit_min
    set bit_min = $&bit_edge
  end
  if margin < $off_min
    set off_min = $&margin
  end
  if stress_max > $thin_max
    set thin_max = $&stress_max
  end
end
let tail_min_v = $tail_low
let tail_max_v = $tail_high
let cascode_margin_min_v = $cascode_min
let switch_margin_min_v = $switch_min
let bit_margin_edge_min_v = $bit_min
let headroom_min_v = $headroom_min
let off_margin_min_v = $off_min
let thin_max_v = $thin_max
print tail_min_v tail_max_v cascode_margin_min_v switch_margin_min_v bit_margin_edge_min_v headroom_min_v off_margin_min_v thin_max_v
.endc
.end
