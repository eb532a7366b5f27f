v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=OUTN}
T {loads} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R1
L=1.04
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {2 kohm, 0.4 V at 200 uA; narrow poly spreads least over the corners} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -400 0 0 {name=R2
L=1.04
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=VSS}
T {pair} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
W=4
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
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=INP}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 lab=TS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l10 lab=VSS}
T {full steer on 0.4 V} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2
W=4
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
C {devices/lab_pin.sym} 320 -130 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l13 lab=TS}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M3
W=8
L=0.5
nf=2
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
C {devices/lab_pin.sym} 620 -130 0 0 {name=l15 lab=TS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 lab=VBN}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l18 lab=VSS}
T {tail 200 uA} 640 -50 0 0 0.2 0.2 {}
T {gate capacitors} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4
W=2.0
L=1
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 lab=OUTP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l22 lab=VSS}
T {about 20 fF, set the tap spacing with the load} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5
W=2.0
L=1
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
C {devices/lab_pin.sym} 320 170 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l24 lab=OUTN}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l26 lab=VSS}
