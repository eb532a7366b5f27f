v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=SEL}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=AP}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=AN}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=BP}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=BN}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=OUTN}
T {loads} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R1
L=1.04
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {2 kohm, slow edges keep the blend linear} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -400 0 0 {name=R2
L=1.04
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=VSS}
T {pairs} 0 -200 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=AP}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 lab=TA}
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
C {devices/lab_pin.sym} 280 -100 0 0 {name=l12 lab=AN}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l13 lab=TA}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -130 0 0 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 lab=BP}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l17 lab=TB}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 -130 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l20 lab=BN}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l21 lab=TB}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l22 lab=VSS}
T {tails} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=TA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=GA}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=VSS}
T {200 uA on the selected pair} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 320 170 0 0 {name=l27 lab=TB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 lab=GB}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l30 lab=VSS}
T {select} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MI1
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
C {devices/lab_pin.sym} 20 530 0 0 {name=l31 lab=SELB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l32 lab=SEL}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l34 lab=VDD}
T {static, minimum drive} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MI2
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
C {devices/lab_pin.sym} 320 470 0 0 {name=l35 lab=SELB}
C {devices/lab_pin.sym} 280 500 0 0 {name=l36 lab=SEL}
C {devices/lab_pin.sym} 320 530 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l38 lab=VSS}
T {tail gate GA} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MA1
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l39 lab=VBN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l40 lab=SELB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l41 lab=GA}
C {devices/lab_pin.sym} 20 800 0 0 {name=l42 lab=VSS}
T {passes VBN, carries no current} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MA2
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
C {devices/lab_pin.sym} 320 830 0 0 {name=l43 lab=GA}
C {devices/lab_pin.sym} 280 800 0 0 {name=l44 lab=SEL}
C {devices/lab_pin.sym} 320 770 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 320 800 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MA3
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
C {devices/lab_pin.sym} 620 770 0 0 {name=l47 lab=GA}
C {devices/lab_pin.sym} 580 800 0 0 {name=l48 lab=SEL}
C {devices/lab_pin.sym} 620 830 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l50 lab=VSS}
T {tail gate GB} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MB1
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
C {devices/lab_pin.sym} 20 1070 0 0 {name=l51 lab=VBN}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l52 lab=SEL}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l53 lab=GB}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l54 lab=VSS}
T {passes VBN, carries no current} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MB2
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
C {devices/lab_pin.sym} 320 1130 0 0 {name=l55 lab=GB}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l56 lab=SELB}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MB3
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
C {devices/lab_pin.sym} 620 1070 0 0 {name=l59 lab=GB}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l60 lab=SELB}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l62 lab=VSS}
