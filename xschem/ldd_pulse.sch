v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=DP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=DN}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=DDP}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=DDN}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=PEA0}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=PEA1}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=PEA2}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=PE_OFF}
C {devices/opin.sym} -400 -380 0 0 {name=p12 lab=P}
C {devices/opin.sym} -400 -360 0 0 {name=p13 lab=PN}
C {sky130_fd_pr/res_generic_po.sym} 0 -600 0 0 {name=R1
W=10
L=20.8
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=P}
T {100 ohm pulse load, so two thirds of the pulse current reaches the coupler} 30 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -600 0 0 {name=R2
W=10
L=20.8
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l4 lab=PN}
T {P rings up to 0.55 V over VDD through the coupler, so the thin pairs hang under thick cascodes} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -420 0 0 {name=M1
W=400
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
C {devices/lab_pin.sym} 20 -450 0 0 {name=l5 lab=P}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l7 lab=XP}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l8 lab=VSS}
T {cascode, 8 mA with the pair drains near 0.5 V} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -420 0 0 {name=M2
W=400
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
C {devices/lab_pin.sym} 320 -450 0 0 {name=l9 lab=PN}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l11 lab=XN}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l12 lab=VSS}
T {crossed pairs: equal sides while D and DD agree; D high with DD low lifts P, against the rising laser current} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M3
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} 20 -280 0 0 {name=l13 lab=XN}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l14 lab=DP}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l15 lab=TA}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l16 lab=VSS}
T {4 mA each, full steer on 0.4 V} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M4
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} 320 -280 0 0 {name=l17 lab=XP}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l18 lab=DN}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l19 lab=TA}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M5
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} 620 -280 0 0 {name=l21 lab=XP}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l22 lab=DDP}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l23 lab=TB}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M6
W=60
L=0.15
nf=12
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
C {devices/lab_pin.sym} 920 -280 0 0 {name=l25 lab=XN}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l26 lab=DDN}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l27 lab=TB}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l28 lab=VSS}
T {tails 8/7 mA per PEA step, half in each pair; 4.44 um per 100 uA, because the tails sit at a lower drain voltage than the VBN diode} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M7
W=25.4
L=0.5
nf=4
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
C {devices/lab_pin.sym} 20 -80 0 0 {name=l29 lab=TA}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l30 lab=G0}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l32 lab=VSS}
T {571 uA} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M8
W=25.4
L=0.5
nf=4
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
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l33 lab=TB}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l34 lab=G0}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M9
W=50.8
L=0.5
nf=8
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
C {devices/lab_pin.sym} 320 -80 0 0 {name=l37 lab=TA}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l38 lab=G1}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l40 lab=VSS}
T {1143 uA} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=M10
W=50.8
L=0.5
nf=8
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
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l41 lab=TB}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l42 lab=G1}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M11
W=101.6
L=0.5
nf=16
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
C {devices/lab_pin.sym} 620 -80 0 0 {name=l45 lab=TA}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l46 lab=G2}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l48 lab=VSS}
T {2286 uA} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=M12
W=101.6
L=0.5
nf=16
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
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l49 lab=TB}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l50 lab=G2}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l52 lab=VSS}
T {segment enables, PE_OFF overrides} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M13
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 180 0 0 {name=l53 lab=PE_ON}
C {devices/lab_pin.sym} -20 150 0 0 {name=l54 lab=PE_OFF}
C {devices/lab_pin.sym} 20 120 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 20 150 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M14
W=1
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l57 lab=PE_ON}
C {devices/lab_pin.sym} -20 250 0 0 {name=l58 lab=PE_OFF}
C {devices/lab_pin.sym} 20 280 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M15
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l61 lab=EN0_B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l62 lab=PEA0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=M16
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 430 0 0 {name=l65 lab=EN0_B}
C {devices/lab_pin.sym} 130 400 0 0 {name=l66 lab=PE_ON}
C {devices/lab_pin.sym} 170 370 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 170 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M17
W=2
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l69 lab=EN0_B}
C {devices/lab_pin.sym} -20 500 0 0 {name=l70 lab=PEA0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l71 lab=S0}
C {devices/lab_pin.sym} 20 500 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 570 0 0 {name=M18
W=2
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
C {devices/lab_pin.sym} 20 540 0 0 {name=l73 lab=S0}
C {devices/lab_pin.sym} -20 570 0 0 {name=l74 lab=PE_ON}
C {devices/lab_pin.sym} 20 600 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M19
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 430 0 0 {name=l77 lab=EN0}
C {devices/lab_pin.sym} 280 400 0 0 {name=l78 lab=EN0_B}
C {devices/lab_pin.sym} 320 370 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 320 400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M20
W=1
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
C {devices/lab_pin.sym} 320 470 0 0 {name=l81 lab=EN0}
C {devices/lab_pin.sym} 280 500 0 0 {name=l82 lab=EN0_B}
C {devices/lab_pin.sym} 320 530 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M21
W=2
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
C {devices/lab_pin.sym} 620 370 0 0 {name=l85 lab=VBN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l86 lab=EN0}
C {devices/lab_pin.sym} 620 430 0 0 {name=l87 lab=G0}
C {devices/lab_pin.sym} 620 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M22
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 430 0 0 {name=l89 lab=VBN}
C {devices/lab_pin.sym} 730 400 0 0 {name=l90 lab=EN0_B}
C {devices/lab_pin.sym} 770 370 0 0 {name=l91 lab=G0}
C {devices/lab_pin.sym} 770 400 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M23
W=1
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
C {devices/lab_pin.sym} 920 370 0 0 {name=l93 lab=G0}
C {devices/lab_pin.sym} 880 400 0 0 {name=l94 lab=EN0_B}
C {devices/lab_pin.sym} 920 430 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M24
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 730 0 0 {name=l97 lab=EN1_B}
C {devices/lab_pin.sym} -20 700 0 0 {name=l98 lab=PEA1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 700 0 0 {name=M25
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 730 0 0 {name=l101 lab=EN1_B}
C {devices/lab_pin.sym} 130 700 0 0 {name=l102 lab=PE_ON}
C {devices/lab_pin.sym} 170 670 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 170 700 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M26
W=2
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l105 lab=EN1_B}
C {devices/lab_pin.sym} -20 800 0 0 {name=l106 lab=PEA1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l107 lab=S1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=M27
W=2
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
C {devices/lab_pin.sym} 20 840 0 0 {name=l109 lab=S1}
C {devices/lab_pin.sym} -20 870 0 0 {name=l110 lab=PE_ON}
C {devices/lab_pin.sym} 20 900 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 870 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=M28
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 730 0 0 {name=l113 lab=EN1}
C {devices/lab_pin.sym} 280 700 0 0 {name=l114 lab=EN1_B}
C {devices/lab_pin.sym} 320 670 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 320 700 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M29
W=1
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
C {devices/lab_pin.sym} 320 770 0 0 {name=l117 lab=EN1}
C {devices/lab_pin.sym} 280 800 0 0 {name=l118 lab=EN1_B}
C {devices/lab_pin.sym} 320 830 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M30
W=2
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
C {devices/lab_pin.sym} 620 670 0 0 {name=l121 lab=VBN}
C {devices/lab_pin.sym} 580 700 0 0 {name=l122 lab=EN1}
C {devices/lab_pin.sym} 620 730 0 0 {name=l123 lab=G1}
C {devices/lab_pin.sym} 620 700 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 700 0 0 {name=M31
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 730 0 0 {name=l125 lab=VBN}
C {devices/lab_pin.sym} 730 700 0 0 {name=l126 lab=EN1_B}
C {devices/lab_pin.sym} 770 670 0 0 {name=l127 lab=G1}
C {devices/lab_pin.sym} 770 700 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M32
W=1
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
C {devices/lab_pin.sym} 920 670 0 0 {name=l129 lab=G1}
C {devices/lab_pin.sym} 880 700 0 0 {name=l130 lab=EN1_B}
C {devices/lab_pin.sym} 920 730 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 920 700 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M33
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l133 lab=EN2_B}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l134 lab=PEA2}
C {devices/lab_pin.sym} 20 970 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 1000 0 0 {name=M34
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 1030 0 0 {name=l137 lab=EN2_B}
C {devices/lab_pin.sym} 130 1000 0 0 {name=l138 lab=PE_ON}
C {devices/lab_pin.sym} 170 970 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 170 1000 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M35
W=2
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
C {devices/lab_pin.sym} 20 1070 0 0 {name=l141 lab=EN2_B}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l142 lab=PEA2}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l143 lab=S2}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1170 0 0 {name=M36
W=2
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
C {devices/lab_pin.sym} 20 1140 0 0 {name=l145 lab=S2}
C {devices/lab_pin.sym} -20 1170 0 0 {name=l146 lab=PE_ON}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M37
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l149 lab=EN2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l150 lab=EN2_B}
C {devices/lab_pin.sym} 320 970 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M38
W=1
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
C {devices/lab_pin.sym} 320 1070 0 0 {name=l153 lab=EN2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l154 lab=EN2_B}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M39
W=2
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
C {devices/lab_pin.sym} 620 970 0 0 {name=l157 lab=VBN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l158 lab=EN2}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l159 lab=G2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 1000 0 0 {name=M40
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l161 lab=VBN}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l162 lab=EN2_B}
C {devices/lab_pin.sym} 770 970 0 0 {name=l163 lab=G2}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M41
W=1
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
C {devices/lab_pin.sym} 920 970 0 0 {name=l165 lab=G2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l166 lab=EN2_B}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l168 lab=VSS}
