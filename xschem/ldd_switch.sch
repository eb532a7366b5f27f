v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=VLD}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=GP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=GN}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=TAIL}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=OUTN}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=VCAS}
T {switch pair and cascodes} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MCP
W=500
L=0.5
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=VCAS}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l12 lab=DRAIN_P}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l13 lab=VSS}
T {500 um: a smaller source node and pad load lower the ring and end the fall sooner} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=MCN
W=500
L=0.5
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=VCAS}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l16 lab=DRAIN_N}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MSP
W=400
L=0.15
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l18 lab=DRAIN_P}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l19 lab=GP}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l20 lab=TAIL}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l21 lab=VSS}
T {overdrive about 0.35 V at 31 mA} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MSN
W=400
L=0.15
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l22 lab=DRAIN_N}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l23 lab=GN}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l24 lab=TAIL}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RBP
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l26 lab=DRAIN_P}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l28 lab=VSS}
T {keeps the off cascode conducting, so the off drain stays under VDD} 620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=RBN
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l29 lab=DRAIN_N}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l39 lab=VCAS}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l40 lab=VSS}
T {decoupling} 1420 -260 0 0 0.2 0.2 {}
T {cascode gate from a replica of the on-side stack} 1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -600 0 0 {name=RV
L=14
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l9001 lab=VLD}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l9002 lab=VCAS}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l9003 lab=VSS}
T {feed from the laser rail} 1120 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MCR
W=0.5
L=0.66
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l9004 lab=VCAS}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l9005 lab=VCAS}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l9006 lab=DREP}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l9007 lab=VSS}
T {cascode replica at about 2.6 times the cascode current per square: the 500 um cascodes need a higher VCAS for the settled switch margin at ss_hot} 1140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MRP
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l9008 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l9009 lab=GP}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l9010 lab=DREP}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l9011 lab=VSS}
T {on-level follower, drain replica one threshold under the gate} 1040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MRN
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l9012 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l9013 lab=GN}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l9014 lab=DREP}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l9015 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 0 0 0 {name=RD
L=3.85
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l9016 lab=DREP}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l9017 lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l9018 lab=VSS}
T {replica sink} 1120 -60 0 0 0.2 0.2 {}
