v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=S0}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=S1}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=EP}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=LP}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=LN}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=OUTP}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=OUTN}
T {loads} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R3
L=2.26
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=VTOP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {400 ohm, high level 0.3 V under VDD for the cascoded pulse pairs} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -400 0 0 {name=R1
L=3.42
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l4 lab=VTOP}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=VSS}
T {533 ohm, 0.4 V per side} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -400 0 0 {name=R2
L=3.42
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l7 lab=VTOP}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l8 lab=OUTN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=VSS}
T {share always on the early input} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
W=5.29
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
C {devices/lab_pin.sym} 20 -130 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=EP}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l12 lab=TC}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l13 lab=VSS}
T {198.5 uA, pair and tail scale with the share} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2
W=5.29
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
C {devices/lab_pin.sym} 320 -130 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l16 lab=TC}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M3
W=7.94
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
C {devices/lab_pin.sym} 620 -130 0 0 {name=l18 lab=TC}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l21 lab=VSS}
T {share steered by S0} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M11
W=5.0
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l22 lab=OUTN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=EP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l24 lab=TAE}
C {devices/lab_pin.sym} 20 200 0 0 {name=l25 lab=VSS}
T {187.5 uA, a quarter step of the tap spacing} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M12
W=5.0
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
C {devices/lab_pin.sym} 320 170 0 0 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 320 230 0 0 {name=l28 lab=TAE}
C {devices/lab_pin.sym} 320 200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M13
W=5.0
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
C {devices/lab_pin.sym} 620 170 0 0 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l31 lab=LP}
C {devices/lab_pin.sym} 620 230 0 0 {name=l32 lab=TAL}
C {devices/lab_pin.sym} 620 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M14
W=5.0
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
C {devices/lab_pin.sym} 920 170 0 0 {name=l34 lab=OUTP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l35 lab=LN}
C {devices/lab_pin.sym} 920 230 0 0 {name=l36 lab=TAL}
C {devices/lab_pin.sym} 920 200 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M15
W=7.5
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
C {devices/lab_pin.sym} 1220 170 0 0 {name=l38 lab=TAE}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=GAE}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M16
W=7.5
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
C {devices/lab_pin.sym} 1520 170 0 0 {name=l42 lab=TAL}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l43 lab=GAL}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l45 lab=VSS}
T {share steered by S1} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M21
W=9.71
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} -20 500 0 0 {name=l47 lab=EP}
C {devices/lab_pin.sym} 20 530 0 0 {name=l48 lab=TBE}
C {devices/lab_pin.sym} 20 500 0 0 {name=l49 lab=VSS}
T {364 uA, a little under twice S0 so the codes step evenly} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M22
W=9.71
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
C {devices/lab_pin.sym} 320 470 0 0 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 280 500 0 0 {name=l51 lab=EN}
C {devices/lab_pin.sym} 320 530 0 0 {name=l52 lab=TBE}
C {devices/lab_pin.sym} 320 500 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M23
W=9.71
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
C {devices/lab_pin.sym} 620 470 0 0 {name=l54 lab=OUTN}
C {devices/lab_pin.sym} 580 500 0 0 {name=l55 lab=LP}
C {devices/lab_pin.sym} 620 530 0 0 {name=l56 lab=TBL}
C {devices/lab_pin.sym} 620 500 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M24
W=9.71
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
C {devices/lab_pin.sym} 920 470 0 0 {name=l58 lab=OUTP}
C {devices/lab_pin.sym} 880 500 0 0 {name=l59 lab=LN}
C {devices/lab_pin.sym} 920 530 0 0 {name=l60 lab=TBL}
C {devices/lab_pin.sym} 920 500 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M25
W=14.56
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
C {devices/lab_pin.sym} 1220 470 0 0 {name=l62 lab=TBE}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l63 lab=GBE}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M26
W=14.56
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
C {devices/lab_pin.sym} 1520 470 0 0 {name=l66 lab=TBL}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l67 lab=GBL}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l69 lab=VSS}
T {selects} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MI01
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
C {devices/lab_pin.sym} 20 830 0 0 {name=l70 lab=S0B}
C {devices/lab_pin.sym} -20 800 0 0 {name=l71 lab=S0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l73 lab=VDD}
T {static, minimum drive} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MI02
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
C {devices/lab_pin.sym} 320 770 0 0 {name=l74 lab=S0B}
C {devices/lab_pin.sym} 280 800 0 0 {name=l75 lab=S0}
C {devices/lab_pin.sym} 320 830 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MI11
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
C {devices/lab_pin.sym} 620 830 0 0 {name=l78 lab=S1B}
C {devices/lab_pin.sym} 580 800 0 0 {name=l79 lab=S1}
C {devices/lab_pin.sym} 620 770 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l81 lab=VDD}
T {static, minimum drive} 640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MI12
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
C {devices/lab_pin.sym} 920 770 0 0 {name=l82 lab=S1B}
C {devices/lab_pin.sym} 880 800 0 0 {name=l83 lab=S1}
C {devices/lab_pin.sym} 920 830 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=l85 lab=VSS}
T {tail gate GAE} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MAE1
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
C {devices/lab_pin.sym} 20 1070 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l87 lab=S0B}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l88 lab=GAE}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l89 lab=VSS}
T {passes VBN, carries no current} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MAE2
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
C {devices/lab_pin.sym} 320 1130 0 0 {name=l90 lab=GAE}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l91 lab=S0}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l92 lab=VBN}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MAE3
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
C {devices/lab_pin.sym} 620 1070 0 0 {name=l94 lab=GAE}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l95 lab=S0}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l97 lab=VSS}
T {tail gate GAL} 0 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MAL1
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
C {devices/lab_pin.sym} 20 1370 0 0 {name=l98 lab=VBN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l99 lab=S0}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l100 lab=GAL}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l101 lab=VSS}
T {passes VBN, carries no current} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MAL2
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
C {devices/lab_pin.sym} 320 1430 0 0 {name=l102 lab=GAL}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l103 lab=S0B}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l104 lab=VBN}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MAL3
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
C {devices/lab_pin.sym} 620 1370 0 0 {name=l106 lab=GAL}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l107 lab=S0B}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l109 lab=VSS}
T {tail gate GBE} 0 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MBE1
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
C {devices/lab_pin.sym} 20 1670 0 0 {name=l110 lab=VBN}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l111 lab=S1B}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l112 lab=GBE}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l113 lab=VSS}
T {passes VBN, carries no current} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MBE2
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
C {devices/lab_pin.sym} 320 1730 0 0 {name=l114 lab=GBE}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l115 lab=S1}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l116 lab=VBN}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l117 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MBE3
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
C {devices/lab_pin.sym} 620 1670 0 0 {name=l118 lab=GBE}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l119 lab=S1}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l121 lab=VSS}
T {tail gate GBL} 0 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MBL1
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
C {devices/lab_pin.sym} 20 1970 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l123 lab=S1}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l124 lab=GBL}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l125 lab=VSS}
T {passes VBN, carries no current} 40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MBL2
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
C {devices/lab_pin.sym} 320 2030 0 0 {name=l126 lab=GBL}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l127 lab=S1B}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l128 lab=VBN}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l129 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MBL3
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
C {devices/lab_pin.sym} 620 1970 0 0 {name=l130 lab=GBL}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l131 lab=S1B}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l133 lab=VSS}
T {wire estimate} 0 2200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2300 0 0 {name=CWP
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l134 lab=OUTP}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l135 lab=VSS}
C {devices/capa.sym} 300 2300 0 0 {name=CWN
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l136 lab=OUTN}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l137 lab=VSS}
