v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=INN}
T {gate load on the last tap, stands in for the mux input it lacks} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1
W=7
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
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VSS}
T {sized against the tap spacings} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M2
W=7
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
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=VSS}
