* bench copies of the output stack, held at the core's terminal voltages so
* that they load nothing; their vdsat, vth and channel current stand for the
* drawn devices, which extraction splits into fingers and renumbers; inner
* nets go by their names in the extracted core (xswitch_drain_p)
eprobe_gate_p probe_gate_p 0 xdut.gp 0 1
eprobe_gate_n probe_gate_n 0 xdut.gn 0 1
eprobe_tail probe_tail 0 xdut.tail 0 1
eprobe_drain_p probe_drain_p 0 xdut.xcore.xswitch_drain_p 0 1
eprobe_drain_n probe_drain_n 0 xdut.xcore.xswitch_drain_n 0 1
eprobe_vcas probe_vcas 0 xdut.vcas 0 1
eprobe_outp probe_outp 0 outp 0 1
eprobe_outn probe_outn 0 outn 0 1

* switch pair
xprobe_switch_p probe_drain_p probe_gate_p probe_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40
+ ad=2.9*20 as=2.9*21 pd=2*20*(10+0.29) ps=2*21*(10+0.29) nrd=0.29/400 nrs=0.29/400 sa=0 sb=0 sd=0
xprobe_switch_n probe_drain_n probe_gate_n probe_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40
+ ad=2.9*20 as=2.9*21 pd=2*20*(10+0.29) ps=2*21*(10+0.29) nrd=0.29/400 nrs=0.29/400 sa=0 sb=0 sd=0

* cascodes
xprobe_cascode_p probe_outp probe_vcas probe_drain_p 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=40
+ ad=3.625*20 as=3.625*21 pd=2*20*(12.5+0.29) ps=2*21*(12.5+0.29) nrd=0.29/500 nrs=0.29/500 sa=0 sb=0 sd=0
xprobe_cascode_n probe_outn probe_vcas probe_drain_n 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=500 nf=40
+ ad=3.625*20 as=3.625*21 pd=2*20*(12.5+0.29) ps=2*21*(12.5+0.29) nrd=0.29/500 nrs=0.29/500 sa=0 sb=0 sd=0
