v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=SELA}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=SELB}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=INN}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=OUTN}
T {tail 0.75 mA, split between the signal pair and the latch by SELA and SELB} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -500 0 0 {name=R3
L=2.26
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=VTOP}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=VSS}
T {400 ohm, high level 0.3 V under VDD for the cascoded pulse pairs} 30 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -380 0 0 {name=R1
L=3.42
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l4 lab=VTOP}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l6 lab=VSS}
T {533 ohm, 0.4 V per side} 30 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -380 0 0 {name=R2
L=3.42
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l7 lab=VTOP}
C {devices/lab_pin.sym} 300 -350 0 0 {name=l8 lab=OUTN}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -250 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l12 lab=TS}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l13 lab=VSS}
T {signal pair, gain above 1 at ff_hot} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -250 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l16 lab=TS}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -250 0 0 {name=l18 lab=OUTN}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l20 lab=TX}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l21 lab=VSS}
T {latch kept weak so the signal pair always wins} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 -250 0 0 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l24 lab=TX}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l25 lab=VSS}
T {mirrors 4 um per 100 uA} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5
W=7.1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l26 lab=TS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l29 lab=VSS}
T {signal base 177.5 uA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M6
W=1.5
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l30 lab=TX}
C {devices/lab_pin.sym} 280 0 0 0 {name=l31 lab=VBN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l33 lab=VSS}
T {latch base 37.5 uA} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7
W=18.25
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l34 lab=TS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=GSA}
C {devices/lab_pin.sym} 620 30 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l37 lab=VSS}
T {segment A 456 uA, one DLY step in an inner cell} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8
W=18.25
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l38 lab=TX}
C {devices/lab_pin.sym} 880 0 0 0 {name=l39 lab=GXA}
C {devices/lab_pin.sym} 920 30 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9
W=3.15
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l42 lab=TS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l43 lab=GSB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l45 lab=VSS}
T {segment B 79 uA, trims the last cell to four steps} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M10
W=3.15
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l46 lab=TX}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l47 lab=GXB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l49 lab=VSS}
T {select decode} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 250 0 0 {name=l50 lab=SELA_B}
C {devices/lab_pin.sym} -20 220 0 0 {name=l51 lab=SELA}
C {devices/lab_pin.sym} 20 190 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 20 220 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M12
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
C {devices/lab_pin.sym} 20 290 0 0 {name=l54 lab=SELA_B}
C {devices/lab_pin.sym} -20 320 0 0 {name=l55 lab=SELA}
C {devices/lab_pin.sym} 20 350 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M13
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
C {devices/lab_pin.sym} 320 190 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 280 220 0 0 {name=l59 lab=SELA}
C {devices/lab_pin.sym} 320 250 0 0 {name=l60 lab=GXA}
C {devices/lab_pin.sym} 320 220 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 220 0 0 {name=M14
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
C {devices/lab_pin.sym} 470 250 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 430 220 0 0 {name=l63 lab=SELA_B}
C {devices/lab_pin.sym} 470 190 0 0 {name=l64 lab=GXA}
C {devices/lab_pin.sym} 470 220 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M15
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l66 lab=GXA}
C {devices/lab_pin.sym} 580 220 0 0 {name=l67 lab=SELA_B}
C {devices/lab_pin.sym} 620 250 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 620 220 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M16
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 880 220 0 0 {name=l71 lab=SELA_B}
C {devices/lab_pin.sym} 920 250 0 0 {name=l72 lab=GSA}
C {devices/lab_pin.sym} 920 220 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 220 0 0 {name=M17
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
C {devices/lab_pin.sym} 1070 250 0 0 {name=l74 lab=VBN}
C {devices/lab_pin.sym} 1030 220 0 0 {name=l75 lab=SELA}
C {devices/lab_pin.sym} 1070 190 0 0 {name=l76 lab=GSA}
C {devices/lab_pin.sym} 1070 220 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M18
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
C {devices/lab_pin.sym} 1220 190 0 0 {name=l78 lab=GSA}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l79 lab=SELA}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 470 0 0 {name=M19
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
C {devices/lab_pin.sym} 20 500 0 0 {name=l82 lab=SELB_B}
C {devices/lab_pin.sym} -20 470 0 0 {name=l83 lab=SELB}
C {devices/lab_pin.sym} 20 440 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 570 0 0 {name=M20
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
C {devices/lab_pin.sym} 20 540 0 0 {name=l86 lab=SELB_B}
C {devices/lab_pin.sym} -20 570 0 0 {name=l87 lab=SELB}
C {devices/lab_pin.sym} 20 600 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 470 0 0 {name=M21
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
C {devices/lab_pin.sym} 320 440 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 280 470 0 0 {name=l91 lab=SELB}
C {devices/lab_pin.sym} 320 500 0 0 {name=l92 lab=GXB}
C {devices/lab_pin.sym} 320 470 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 470 0 0 {name=M22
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
C {devices/lab_pin.sym} 470 500 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 430 470 0 0 {name=l95 lab=SELB_B}
C {devices/lab_pin.sym} 470 440 0 0 {name=l96 lab=GXB}
C {devices/lab_pin.sym} 470 470 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 470 0 0 {name=M23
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
C {devices/lab_pin.sym} 620 440 0 0 {name=l98 lab=GXB}
C {devices/lab_pin.sym} 580 470 0 0 {name=l99 lab=SELB_B}
C {devices/lab_pin.sym} 620 500 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 620 470 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 470 0 0 {name=M24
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
C {devices/lab_pin.sym} 920 440 0 0 {name=l102 lab=VBN}
C {devices/lab_pin.sym} 880 470 0 0 {name=l103 lab=SELB_B}
C {devices/lab_pin.sym} 920 500 0 0 {name=l104 lab=GSB}
C {devices/lab_pin.sym} 920 470 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 470 0 0 {name=M25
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
C {devices/lab_pin.sym} 1070 500 0 0 {name=l106 lab=VBN}
C {devices/lab_pin.sym} 1030 470 0 0 {name=l107 lab=SELB}
C {devices/lab_pin.sym} 1070 440 0 0 {name=l108 lab=GSB}
C {devices/lab_pin.sym} 1070 470 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 470 0 0 {name=M26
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
C {devices/lab_pin.sym} 1220 440 0 0 {name=l110 lab=GSB}
C {devices/lab_pin.sym} 1180 470 0 0 {name=l111 lab=SELB}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l113 lab=VSS}
