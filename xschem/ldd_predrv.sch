v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=DINP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=DINN}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=FORCE_EN}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=FORCE_VAL}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=TAPP}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=TAPN}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=GP}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=GN}
T {force complements} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MENP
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
C {devices/lab_pin.sym} -280 -230 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l13 lab=FORCE_EN}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l14 lab=ENABLE_B}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=MENN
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
C {devices/lab_pin.sym} -280 -90 0 0 {name=l16 lab=ENABLE_B}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l17 lab=FORCE_EN}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 100 0 0 {name=MVALP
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
C {devices/lab_pin.sym} -280 70 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -320 100 0 0 {name=l21 lab=FORCE_VAL}
C {devices/lab_pin.sym} -280 130 0 0 {name=l22 lab=VALUE_B}
C {devices/lab_pin.sym} -280 100 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=MVALN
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
C {devices/lab_pin.sym} -280 210 0 0 {name=l24 lab=VALUE_B}
C {devices/lab_pin.sym} -320 240 0 0 {name=l25 lab=FORCE_VAL}
C {devices/lab_pin.sym} -280 270 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -280 240 0 0 {name=l27 lab=VSS}
T {stage 1, data or forced level} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 100 -500 0 0 {name=R1P
W=1.5
L=14.4
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l29 lab=TAPP}
T {480 ohm, 0.48 V at 1 mA, full steer of stage 2 at ff and 105 C} 120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -500 0 0 {name=R1N
W=1.5
L=14.4
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l31 lab=TAPN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1DP
W=10
L=0.15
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
C {devices/lab_pin.sym} 20 -330 0 0 {name=l32 lab=TAPN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l33 lab=DINP}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l34 lab=DATA_SOURCE}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l35 lab=VSS}
T {full steer on 0.4 V input} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1DN
W=10
L=0.15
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=l36 lab=TAPP}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l37 lab=DINN}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l38 lab=DATA_SOURCE}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M1FP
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
C {devices/lab_pin.sym} 420 -330 0 0 {name=l40 lab=TAPN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l41 lab=FORCE_VAL}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l42 lab=FORCE_SOURCE}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l43 lab=VSS}
T {driven rail to rail} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M1FN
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
C {devices/lab_pin.sym} 620 -330 0 0 {name=l44 lab=TAPP}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l45 lab=VALUE_B}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l46 lab=FORCE_SOURCE}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1SD
W=10
L=0.15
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
C {devices/lab_pin.sym} 120 -130 0 0 {name=l48 lab=DATA_SOURCE}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l49 lab=ENABLE_B}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l50 lab=TAIL1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l51 lab=VSS}
T {select switch, triode when on} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M1SF
W=10
L=0.15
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
C {devices/lab_pin.sym} 520 -130 0 0 {name=l52 lab=FORCE_SOURCE}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l53 lab=FORCE_EN}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l54 lab=TAIL1}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1T
W=40
L=0.5
nf=10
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
C {devices/lab_pin.sym} 320 70 0 0 {name=l56 lab=TAIL1}
C {devices/lab_pin.sym} 280 100 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 320 130 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l59 lab=VSS}
T {tail 1 mA, 10 units} 340 40 0 0 0.2 0.2 {}
T {stage 2} 900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 -500 0 0 {name=R2P
W=3
L=14.65
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l61 lab=S2P}
T {0.82 V at 3.5 mA, full steer of stage 3 with the offset at ff and 105 C} 1020 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 -500 0 0 {name=R2N
W=3
L=14.65
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l63 lab=S2N}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M2P
W=36
L=0.15
nf=6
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
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l64 lab=S2N}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l65 lab=TAPP}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l66 lab=TAIL2}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l67 lab=VSS}
T {steers 3.5 mA, full steer at ff and 105 C} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M2N
W=36
L=0.15
nf=6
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
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l68 lab=S2P}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l69 lab=TAPN}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l70 lab=TAIL2}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M2T
W=140
L=0.5
nf=35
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
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l72 lab=TAIL2}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l73 lab=VBN}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l75 lab=VSS}
T {tail 3.5 mA, 35 units} 1140 -160 0 0 0.2 0.2 {}
T {stage 3, into the switch gates} 1700 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1800 -500 0 0 {name=R3P
W=6
L=11.25
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l78 lab=LOAD3}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l79 lab=GP}
T {0.7 V at 7.6 mA, 92 ohm} 1820 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2000 -500 0 0 {name=R3N
W=6
L=11.25
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -530 0 0 {name=l80 lab=LOAD3}
C {devices/lab_pin.sym} 2000 -470 0 0 {name=l81 lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M3P
W=128
L=0.15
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
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l82 lab=GN}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l83 lab=S2P}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l84 lab=TAIL3}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l85 lab=VSS}
T {steers 7.6 mA on 0.6 V} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M3N
W=128
L=0.15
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
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l86 lab=GP}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l87 lab=S2N}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l88 lab=TAIL3}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M3T
W=304
L=0.5
nf=76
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
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l90 lab=TAIL3}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l91 lab=VBN}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l93 lab=VSS}
T {tail 7.6 mA, 76 units, inside the 11 mA budget} 1940 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -400 0 0 {name=CWGP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 -430 0 0 {name=l94 lab=GP}
C {devices/lab_pin.sym} 2300 -370 0 0 {name=l95 lab=VSS}
T {wire estimate} 2320 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 -400 0 0 {name=CWGN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 -430 0 0 {name=l96 lab=GN}
C {devices/lab_pin.sym} 2500 -370 0 0 {name=l97 lab=VSS}
T {wire estimate} 2520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MOFF
W=27.5
L=0.5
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
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l98 lab=S2N}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l99 lab=VBN}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l101 lab=VSS}
T {duty-cycle offset, 0.69 mA from S2N} 1440 -160 0 0 0.2 0.2 {}
T {Without it ones come out 30 to 50 ps short at the laser, most of that from the switch pair itself. The offset lengthens them again.} 1440 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p900 lab=VLD}
C {devices/opin.sym} -400 -360 0 0 {name=p901 lab=VHI}
T {high level of stage 3, one switch Vgs above 0.4 V} 1700 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1900 -700 0 0 {name=MF
W=2880
L=0.9
nf=288
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -730 0 0 {name=l9001 lab=VDD}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l9002 lab=VG}
C {devices/lab_pin.sym} 1920 -670 0 0 {name=l9003 lab=LOAD3}
C {devices/lab_pin.sym} 1920 -700 0 0 {name=l9004 lab=VSS}
T {native follower, 2.5 uA/um as its replica, wide so that it stays out of triode at 1.62 V} 1940 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 -1100 0 0 {name=MFR
W=40
L=0.9
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1130 0 0 {name=l9005 lab=VG}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l9006 lab=VG}
C {devices/lab_pin.sym} 2420 -1070 0 0 {name=l9007 lab=VHI}
C {devices/lab_pin.sym} 2420 -1100 0 0 {name=l9008 lab=VSS}
T {follower replica at 1/72} 2440 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -1000 0 0 {name=RX
L=6.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -1030 0 0 {name=l9009 lab=VHI}
C {devices/lab_pin.sym} 2200 -970 0 0 {name=l9010 lab=DSR}
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l9011 lab=VSS}
T {drops the replica drain to the switch drain level, DIBL counts} 2220 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MSR
W=1.3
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
C {devices/lab_pin.sym} 2420 -930 0 0 {name=l9012 lab=DSR}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l9013 lab=VHI}
C {devices/lab_pin.sym} 2420 -870 0 0 {name=l9014 lab=SREP}
C {devices/lab_pin.sym} 2420 -900 0 0 {name=l9015 lab=VSS}
T {switch replica at 77 uA per um as the switch} 2440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -700 0 0 {name=RS
L=2.78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=l9016 lab=SREP}
C {devices/lab_pin.sym} 2400 -670 0 0 {name=l9017 lab=VSS}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l9018 lab=VSS}
T {tail level at 100 uA, 0.35 to 0.45 V over the corners} 2420 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -1300 0 0 {name=MPD
W=40
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1330 0 0 {name=l9019 lab=VLD}
C {devices/lab_pin.sym} 2780 -1300 0 0 {name=l9020 lab=PB}
C {devices/lab_pin.sym} 2820 -1270 0 0 {name=l9021 lab=PB}
C {devices/lab_pin.sym} 2820 -1300 0 0 {name=l9022 lab=VLD}
T {mirror from the laser rail, VG sits above VDD at 1.62 V; long against VLD steps} 2840 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1300 0 0 {name=MPM
W=40
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1330 0 0 {name=l9023 lab=VLD}
C {devices/lab_pin.sym} 2380 -1300 0 0 {name=l9024 lab=PB}
C {devices/lab_pin.sym} 2420 -1270 0 0 {name=l9025 lab=VG}
C {devices/lab_pin.sym} 2420 -1300 0 0 {name=l9026 lab=VLD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -1100 0 0 {name=MNC
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 2820 -1130 0 0 {name=l9027 lab=PB}
C {devices/lab_pin.sym} 2780 -1100 0 0 {name=l9028 lab=VDD}
C {devices/lab_pin.sym} 2820 -1070 0 0 {name=l9029 lab=PC}
C {devices/lab_pin.sym} 2820 -1100 0 0 {name=l9030 lab=VSS}
T {keeps the thin device under VDD} 2840 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -900 0 0 {name=MNR
W=4
L=0.5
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
C {devices/lab_pin.sym} 2820 -930 0 0 {name=l9031 lab=PC}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l9032 lab=VBN}
C {devices/lab_pin.sym} 2820 -870 0 0 {name=l9033 lab=VSS}
C {devices/lab_pin.sym} 2820 -900 0 0 {name=l9034 lab=VSS}
T {100 uA, one tail unit} 2840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -1100 0 0 {name=CVG model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -1130 0 0 {name=l9035 lab=VG}
C {devices/lab_pin.sym} 3100 -1070 0 0 {name=l9036 lab=VSS}
T {holds VG through the follower edges} 3120 -1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -400 0 0 {name=CWTAPP
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 -430 0 0 {name=l9037 lab=TAPP}
C {devices/lab_pin.sym} 2700 -370 0 0 {name=l9038 lab=VSS}
T {wire estimate} 2720 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -400 0 0 {name=CWTAPN
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 -430 0 0 {name=l9039 lab=TAPN}
C {devices/lab_pin.sym} 2900 -370 0 0 {name=l9040 lab=VSS}
T {wire estimate} 2920 -460 0 0 0.2 0.2 {}
