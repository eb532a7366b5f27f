v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=MOD0}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=MOD1}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=MOD2}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=MOD3}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=MOD4}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=REP_EN}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=VCAS}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=VBN}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=TAIL}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=ATEST}
T {reference} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MREF
W=24
L=1.2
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
C {devices/lab_pin.sym} 20 -630 0 0 {name=p14 lab=XREF}
C {devices/lab_pin.sym} 20 -570 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} -20 -600 0 0 {name=p16 lab=IREF}
C {devices/lab_pin.sym} 20 -600 0 0 {name=p17 lab=VSS}
T {100 uA, 24/1.2 for 0.7% sigma of full scale} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MREFSW
W=1.5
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
C {devices/lab_pin.sym} 20 -730 0 0 {name=p18 lab=IREF}
C {devices/lab_pin.sym} 20 -670 0 0 {name=p19 lab=XSW}
C {devices/lab_pin.sym} -20 -700 0 0 {name=p20 lab=VHI}
C {devices/lab_pin.sym} 20 -700 0 0 {name=p21 lab=VSS}
T {main switch replica on the on level, 1.5 um matches it at tt} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -700 0 0 {name=RISO
W=1
L=4
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -730 0 0 {name=p28 lab=IREF}
C {devices/lab_pin.sym} 300 -670 0 0 {name=p29 lab=VBD}
T {about 200 ohm, splits the pin from the bias line} 340 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=MDECBD
W=800
L=10
nf=8
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -590 0 0 {name=p30 lab=VSS}
C {devices/lab_pin.sym} 320 -530 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 280 -560 0 0 {name=p32 lab=VBD}
C {devices/lab_pin.sym} 320 -560 0 0 {name=p33 lab=VSS}
T {290 pF against drain steps through the bits' Cgd} 360 -580 0 0 0.2 0.2 {}
T {VBN branch} 700 -760 0 0 0.2 0.2 {}
T {32 um so the diode leaves the copy saturated at 1.62 V and -40 C} 700 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MCOPY
W=24
L=1.2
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
C {devices/lab_pin.sym} 720 -530 0 0 {name=p38 lab=PDIODE}
C {devices/lab_pin.sym} 720 -470 0 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 680 -500 0 0 {name=p40 lab=VBNREF}
C {devices/lab_pin.sym} 720 -500 0 0 {name=p41 lab=VSS}
T {100 uA copy, no drain replica: a series replica at 1.62 V left it 14% low} 760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -380 0 0 {name=RFILT
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -410 0 0 {name=p42 lab=IREF}
C {devices/lab_pin.sym} 700 -350 0 0 {name=p43 lab=VBNREF}
C {devices/lab_pin.sym} 680 -380 0 0 {name=p44 lab=VSS}
T {200k with 20 pF keeps code steps off VBN} 740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=MDECFILT
W=300
L=10
nf=3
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
C {devices/lab_pin.sym} 720 -290 0 0 {name=p45 lab=VSS}
C {devices/lab_pin.sym} 720 -230 0 0 {name=p46 lab=VSS}
C {devices/lab_pin.sym} 680 -260 0 0 {name=p47 lab=VBNREF}
C {devices/lab_pin.sym} 720 -260 0 0 {name=p48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -720 0 0 {name=MPDIODE
W=32
L=1
nf=4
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
C {devices/lab_pin.sym} 720 -750 0 0 {name=p49 lab=VDD}
C {devices/lab_pin.sym} 720 -690 0 0 {name=p50 lab=PDIODE}
C {devices/lab_pin.sym} 680 -720 0 0 {name=p51 lab=PDIODE}
C {devices/lab_pin.sym} 720 -720 0 0 {name=p52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -720 0 0 {name=MPMIRROR
W=32
L=1
nf=4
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
C {devices/lab_pin.sym} 1020 -750 0 0 {name=p53 lab=VDD}
C {devices/lab_pin.sym} 1020 -690 0 0 {name=p54 lab=VBN}
C {devices/lab_pin.sym} 980 -720 0 0 {name=p55 lab=PDIODE}
C {devices/lab_pin.sym} 1020 -720 0 0 {name=p56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MVBN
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
C {devices/lab_pin.sym} 1020 -630 0 0 {name=p57 lab=VBN}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=p58 lab=VSS}
C {devices/lab_pin.sym} 980 -600 0 0 {name=p59 lab=VBN}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=p60 lab=VSS}
T {unit tail diode, 100 uA} 1060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -480 0 0 {name=MDECBN
W=100
L=7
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
C {devices/lab_pin.sym} 1020 -510 0 0 {name=p61 lab=VSS}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=p62 lab=VSS}
C {devices/lab_pin.sym} 980 -480 0 0 {name=p63 lab=VBN}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=p64 lab=VSS}
T {5 pF on VBN} 1060 -500 0 0 0.2 0.2 {}
T {code and test inputs} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MINVA0P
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
C {devices/lab_pin.sym} 20 -70 0 0 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p66 lab=MODB0}
C {devices/lab_pin.sym} -20 -40 0 0 {name=p67 lab=MOD0}
C {devices/lab_pin.sym} 20 -40 0 0 {name=p68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MINVA0N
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
C {devices/lab_pin.sym} 20 10 0 0 {name=p69 lab=MODB0}
C {devices/lab_pin.sym} 20 70 0 0 {name=p70 lab=VSS}
C {devices/lab_pin.sym} -20 40 0 0 {name=p71 lab=MOD0}
C {devices/lab_pin.sym} 20 40 0 0 {name=p72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MINVB0P
W=1
L=0.3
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
C {devices/lab_pin.sym} 20 130 0 0 {name=p73 lab=VDD}
C {devices/lab_pin.sym} 20 190 0 0 {name=p74 lab=MODE0}
C {devices/lab_pin.sym} -20 160 0 0 {name=p75 lab=MODB0}
C {devices/lab_pin.sym} 20 160 0 0 {name=p76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MINVB0N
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
C {devices/lab_pin.sym} 20 210 0 0 {name=p77 lab=MODE0}
C {devices/lab_pin.sym} 20 270 0 0 {name=p78 lab=VSS}
C {devices/lab_pin.sym} -20 240 0 0 {name=p79 lab=MODB0}
C {devices/lab_pin.sym} 20 240 0 0 {name=p80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MINVA1P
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
C {devices/lab_pin.sym} 320 -70 0 0 {name=p81 lab=VDD}
C {devices/lab_pin.sym} 320 -10 0 0 {name=p82 lab=MODB1}
C {devices/lab_pin.sym} 280 -40 0 0 {name=p83 lab=MOD1}
C {devices/lab_pin.sym} 320 -40 0 0 {name=p84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MINVA1N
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
C {devices/lab_pin.sym} 320 10 0 0 {name=p85 lab=MODB1}
C {devices/lab_pin.sym} 320 70 0 0 {name=p86 lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=p87 lab=MOD1}
C {devices/lab_pin.sym} 320 40 0 0 {name=p88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=MINVB1P
W=1
L=0.3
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
C {devices/lab_pin.sym} 320 130 0 0 {name=p89 lab=VDD}
C {devices/lab_pin.sym} 320 190 0 0 {name=p90 lab=MODE1}
C {devices/lab_pin.sym} 280 160 0 0 {name=p91 lab=MODB1}
C {devices/lab_pin.sym} 320 160 0 0 {name=p92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MINVB1N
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
C {devices/lab_pin.sym} 320 210 0 0 {name=p93 lab=MODE1}
C {devices/lab_pin.sym} 320 270 0 0 {name=p94 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 0 {name=p95 lab=MODB1}
C {devices/lab_pin.sym} 320 240 0 0 {name=p96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MINVA2P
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
C {devices/lab_pin.sym} 620 -70 0 0 {name=p97 lab=VDD}
C {devices/lab_pin.sym} 620 -10 0 0 {name=p98 lab=MODB2}
C {devices/lab_pin.sym} 580 -40 0 0 {name=p99 lab=MOD2}
C {devices/lab_pin.sym} 620 -40 0 0 {name=p100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MINVA2N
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
C {devices/lab_pin.sym} 620 10 0 0 {name=p101 lab=MODB2}
C {devices/lab_pin.sym} 620 70 0 0 {name=p102 lab=VSS}
C {devices/lab_pin.sym} 580 40 0 0 {name=p103 lab=MOD2}
C {devices/lab_pin.sym} 620 40 0 0 {name=p104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MINVB2P
W=2
L=0.3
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
C {devices/lab_pin.sym} 620 130 0 0 {name=p105 lab=VDD}
C {devices/lab_pin.sym} 620 190 0 0 {name=p106 lab=MODE2}
C {devices/lab_pin.sym} 580 160 0 0 {name=p107 lab=MODB2}
C {devices/lab_pin.sym} 620 160 0 0 {name=p108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MINVB2N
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
C {devices/lab_pin.sym} 620 210 0 0 {name=p109 lab=MODE2}
C {devices/lab_pin.sym} 620 270 0 0 {name=p110 lab=VSS}
C {devices/lab_pin.sym} 580 240 0 0 {name=p111 lab=MODB2}
C {devices/lab_pin.sym} 620 240 0 0 {name=p112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=MINVA3P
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
C {devices/lab_pin.sym} 920 -70 0 0 {name=p113 lab=VDD}
C {devices/lab_pin.sym} 920 -10 0 0 {name=p114 lab=MODB3}
C {devices/lab_pin.sym} 880 -40 0 0 {name=p115 lab=MOD3}
C {devices/lab_pin.sym} 920 -40 0 0 {name=p116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MINVA3N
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
C {devices/lab_pin.sym} 920 10 0 0 {name=p117 lab=MODB3}
C {devices/lab_pin.sym} 920 70 0 0 {name=p118 lab=VSS}
C {devices/lab_pin.sym} 880 40 0 0 {name=p119 lab=MOD3}
C {devices/lab_pin.sym} 920 40 0 0 {name=p120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MINVB3P
W=4
L=0.3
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
C {devices/lab_pin.sym} 920 130 0 0 {name=p121 lab=VDD}
C {devices/lab_pin.sym} 920 190 0 0 {name=p122 lab=MODE3}
C {devices/lab_pin.sym} 880 160 0 0 {name=p123 lab=MODB3}
C {devices/lab_pin.sym} 920 160 0 0 {name=p124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MINVB3N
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
C {devices/lab_pin.sym} 920 210 0 0 {name=p125 lab=MODE3}
C {devices/lab_pin.sym} 920 270 0 0 {name=p126 lab=VSS}
C {devices/lab_pin.sym} 880 240 0 0 {name=p127 lab=MODB3}
C {devices/lab_pin.sym} 920 240 0 0 {name=p128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MINVA4P
W=8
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
C {devices/lab_pin.sym} 1220 -70 0 0 {name=p129 lab=VDD}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=p130 lab=MODB4}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=p131 lab=MOD4}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=p132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MINVA4N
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
C {devices/lab_pin.sym} 1220 10 0 0 {name=p133 lab=MODB4}
C {devices/lab_pin.sym} 1220 70 0 0 {name=p134 lab=VSS}
C {devices/lab_pin.sym} 1180 40 0 0 {name=p135 lab=MOD4}
C {devices/lab_pin.sym} 1220 40 0 0 {name=p136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MINVB4P
W=8
L=0.3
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
C {devices/lab_pin.sym} 1220 130 0 0 {name=p137 lab=VDD}
C {devices/lab_pin.sym} 1220 190 0 0 {name=p138 lab=MODE4}
C {devices/lab_pin.sym} 1180 160 0 0 {name=p139 lab=MODB4}
C {devices/lab_pin.sym} 1220 160 0 0 {name=p140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MINVB4N
W=8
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
C {devices/lab_pin.sym} 1220 210 0 0 {name=p141 lab=MODE4}
C {devices/lab_pin.sym} 1220 270 0 0 {name=p142 lab=VSS}
C {devices/lab_pin.sym} 1180 240 0 0 {name=p143 lab=MODB4}
C {devices/lab_pin.sym} 1220 240 0 0 {name=p144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -40 0 0 {name=MINVARP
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
C {devices/lab_pin.sym} 1520 -70 0 0 {name=p145 lab=VDD}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=p146 lab=REPB}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=p147 lab=REP_EN}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=p148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MINVARN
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
C {devices/lab_pin.sym} 1520 10 0 0 {name=p149 lab=REPB}
C {devices/lab_pin.sym} 1520 70 0 0 {name=p150 lab=VSS}
C {devices/lab_pin.sym} 1480 40 0 0 {name=p151 lab=REP_EN}
C {devices/lab_pin.sym} 1520 40 0 0 {name=p152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MINVBRP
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
C {devices/lab_pin.sym} 1520 130 0 0 {name=p153 lab=VDD}
C {devices/lab_pin.sym} 1520 190 0 0 {name=p154 lab=REPE}
C {devices/lab_pin.sym} 1480 160 0 0 {name=p155 lab=REPB}
C {devices/lab_pin.sym} 1520 160 0 0 {name=p156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=MINVBRN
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
C {devices/lab_pin.sym} 1520 210 0 0 {name=p157 lab=REPE}
C {devices/lab_pin.sym} 1520 270 0 0 {name=p158 lab=VSS}
C {devices/lab_pin.sym} 1480 240 0 0 {name=p159 lab=REPB}
C {devices/lab_pin.sym} 1520 240 0 0 {name=p160 lab=VSS}
T {drivers scaled to the steering switch gates} 0 -140 0 0 0.2 0.2 {}
T {Weak pull-ups turn a bit on over about 1 ns. Its drain starts from ground, and a fast turn-on charged it from the tail as a 19 mA spike in the laser.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -650 0 0 {name=MREFST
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
C {devices/lab_pin.sym} -280 -680 0 0 {name=p401 lab=XSW}
C {devices/lab_pin.sym} -280 -620 0 0 {name=p402 lab=XREF}
C {devices/lab_pin.sym} -320 -650 0 0 {name=p403 lab=VDD}
C {devices/lab_pin.sym} -280 -650 0 0 {name=p404 lab=VSS}
T {steering switch replica} -560 -700 0 0 0.2 0.2 {}
T {bits, gates held on VBD, drains switched onto TAIL} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MST0
W=50
L=0.15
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
C {devices/lab_pin.sym} 20 570 0 0 {name=p405 lab=TAIL}
C {devices/lab_pin.sym} 20 630 0 0 {name=p406 lab=BD0}
C {devices/lab_pin.sym} -20 600 0 0 {name=p407 lab=MODE0}
C {devices/lab_pin.sym} 20 600 0 0 {name=p408 lab=VSS}
T {to tail, 50 um per mA, 30 mV at 16 mA, for the bits through the edge dip} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MBIT0
W=240
L=1.2
nf=20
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
C {devices/lab_pin.sym} 20 950 0 0 {name=p413 lab=BD0}
C {devices/lab_pin.sym} 20 1010 0 0 {name=p414 lab=VSS}
C {devices/lab_pin.sym} -20 980 0 0 {name=p415 lab=VBD}
C {devices/lab_pin.sym} 20 980 0 0 {name=p416 lab=VSS}
T {1 mA} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MST1
W=100
L=0.15
nf=20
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
C {devices/lab_pin.sym} 420 570 0 0 {name=p417 lab=TAIL}
C {devices/lab_pin.sym} 420 630 0 0 {name=p418 lab=BD1}
C {devices/lab_pin.sym} 380 600 0 0 {name=p419 lab=MODE1}
C {devices/lab_pin.sym} 420 600 0 0 {name=p420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=MBIT1
W=480
L=1.2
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
C {devices/lab_pin.sym} 420 950 0 0 {name=p425 lab=BD1}
C {devices/lab_pin.sym} 420 1010 0 0 {name=p426 lab=VSS}
C {devices/lab_pin.sym} 380 980 0 0 {name=p427 lab=VBD}
C {devices/lab_pin.sym} 420 980 0 0 {name=p428 lab=VSS}
T {2 mA} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MST2
W=200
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
C {devices/lab_pin.sym} 820 570 0 0 {name=p429 lab=TAIL}
C {devices/lab_pin.sym} 820 630 0 0 {name=p430 lab=BD2}
C {devices/lab_pin.sym} 780 600 0 0 {name=p431 lab=MODE2}
C {devices/lab_pin.sym} 820 600 0 0 {name=p432 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=MBIT2
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 820 950 0 0 {name=p437 lab=BD2}
C {devices/lab_pin.sym} 820 1010 0 0 {name=p438 lab=VSS}
C {devices/lab_pin.sym} 780 980 0 0 {name=p439 lab=VBD}
C {devices/lab_pin.sym} 820 980 0 0 {name=p440 lab=VSS}
T {4 mA} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MST3
W=400
L=0.15
nf=80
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
C {devices/lab_pin.sym} 1220 570 0 0 {name=p441 lab=TAIL}
C {devices/lab_pin.sym} 1220 630 0 0 {name=p442 lab=BD3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=p443 lab=MODE3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=p444 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=MBIT3A
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 1220 950 0 0 {name=p449 lab=BD3}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=p450 lab=VSS}
C {devices/lab_pin.sym} 1180 980 0 0 {name=p451 lab=VBD}
C {devices/lab_pin.sym} 1220 980 0 0 {name=p452 lab=VSS}
T {8 mA, 2 devices of 4 mA, the kit bins end at 1010 um} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MBIT3B
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 1220 1070 0 0 {name=p453 lab=BD3}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=p454 lab=VSS}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=p455 lab=VBD}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=p456 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MST4
W=800
L=0.15
nf=160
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
C {devices/lab_pin.sym} 1620 570 0 0 {name=p457 lab=TAIL}
C {devices/lab_pin.sym} 1620 630 0 0 {name=p458 lab=BD4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=p459 lab=MODE4}
C {devices/lab_pin.sym} 1620 600 0 0 {name=p460 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=MBIT4A
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 1620 950 0 0 {name=p465 lab=BD4}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=p466 lab=VSS}
C {devices/lab_pin.sym} 1580 980 0 0 {name=p467 lab=VBD}
C {devices/lab_pin.sym} 1620 980 0 0 {name=p468 lab=VSS}
T {16 mA, 4 devices of 4 mA, the kit bins end at 1010 um} 1660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MBIT4B
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 1620 1070 0 0 {name=p469 lab=BD4}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=p470 lab=VSS}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=p471 lab=VBD}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=p472 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1220 0 0 {name=MBIT4C
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 1620 1190 0 0 {name=p473 lab=BD4}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=p474 lab=VSS}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=p475 lab=VBD}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=p476 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1340 0 0 {name=MBIT4D
W=960
L=1.2
nf=80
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
C {devices/lab_pin.sym} 1620 1310 0 0 {name=p477 lab=BD4}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=p478 lab=VSS}
C {devices/lab_pin.sym} 1580 1340 0 0 {name=p479 lab=VBD}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=p480 lab=VSS}
T {replica at 1/100, on ATEST while REP_EN is high} 2100 440 0 0 0.2 0.2 {}
T {replica gates on VBD only in test} 2160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=MRN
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
C {devices/lab_pin.sym} 2120 90 0 0 {name=p481 lab=RG}
C {devices/lab_pin.sym} 2120 150 0 0 {name=p482 lab=VBD}
C {devices/lab_pin.sym} 2080 120 0 0 {name=p483 lab=REPE}
C {devices/lab_pin.sym} 2120 120 0 0 {name=p484 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MRP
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
C {devices/lab_pin.sym} 2120 210 0 0 {name=p485 lab=VBD}
C {devices/lab_pin.sym} 2120 270 0 0 {name=p486 lab=RG}
C {devices/lab_pin.sym} 2080 240 0 0 {name=p487 lab=REPB}
C {devices/lab_pin.sym} 2120 240 0 0 {name=p488 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 360 0 0 {name=MROFF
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
C {devices/lab_pin.sym} 2120 330 0 0 {name=p489 lab=RG}
C {devices/lab_pin.sym} 2120 390 0 0 {name=p490 lab=VSS}
C {devices/lab_pin.sym} 2080 360 0 0 {name=p491 lab=REPB}
C {devices/lab_pin.sym} 2120 360 0 0 {name=p492 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MRST0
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
C {devices/lab_pin.sym} 2120 570 0 0 {name=p493 lab=RTAIL}
C {devices/lab_pin.sym} 2120 630 0 0 {name=p494 lab=RBD0}
C {devices/lab_pin.sym} 2080 600 0 0 {name=p495 lab=MODE0}
C {devices/lab_pin.sym} 2120 600 0 0 {name=p496 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 980 0 0 {name=MRBIT0
W=7.2
L=3.6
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
C {devices/lab_pin.sym} 2120 950 0 0 {name=p501 lab=RBD0}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=p502 lab=VSS}
C {devices/lab_pin.sym} 2080 980 0 0 {name=p503 lab=RGLOW}
C {devices/lab_pin.sym} 2120 980 0 0 {name=p504 lab=VSS}
T {steering at 1/50, the kit minimum width rules out 1/100} 2160 580 0 0 0.2 0.2 {}
T {10 uA, one unit on RGLOW, 7.2/3.6 for 0.5% sigma} 2160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MRST1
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
C {devices/lab_pin.sym} 2520 570 0 0 {name=p505 lab=RTAIL}
C {devices/lab_pin.sym} 2520 630 0 0 {name=p506 lab=RBD1}
C {devices/lab_pin.sym} 2480 600 0 0 {name=p507 lab=MODE1}
C {devices/lab_pin.sym} 2520 600 0 0 {name=p508 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 980 0 0 {name=MRBIT1
W=7.2
L=3.6
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {20 uA, two units} 2560 960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 950 0 0 {name=p513 lab=RBD1}
C {devices/lab_pin.sym} 2520 1010 0 0 {name=p514 lab=VSS}
C {devices/lab_pin.sym} 2480 980 0 0 {name=p515 lab=RGLOW}
C {devices/lab_pin.sym} 2520 980 0 0 {name=p516 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=MRST2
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
C {devices/lab_pin.sym} 2920 570 0 0 {name=p517 lab=RTAIL}
C {devices/lab_pin.sym} 2920 630 0 0 {name=p518 lab=RBD2}
C {devices/lab_pin.sym} 2880 600 0 0 {name=p519 lab=MODE2}
C {devices/lab_pin.sym} 2920 600 0 0 {name=p520 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 980 0 0 {name=MRBIT2
W=9.6
L=1.2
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
C {devices/lab_pin.sym} 2920 950 0 0 {name=p525 lab=RBD2}
C {devices/lab_pin.sym} 2920 1010 0 0 {name=p526 lab=VSS}
C {devices/lab_pin.sym} 2880 980 0 0 {name=p527 lab=RG}
C {devices/lab_pin.sym} 2920 980 0 0 {name=p528 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=MRST3
W=8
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
C {devices/lab_pin.sym} 3320 570 0 0 {name=p529 lab=RTAIL}
C {devices/lab_pin.sym} 3320 630 0 0 {name=p530 lab=RBD3}
C {devices/lab_pin.sym} 3280 600 0 0 {name=p531 lab=MODE3}
C {devices/lab_pin.sym} 3320 600 0 0 {name=p532 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 980 0 0 {name=MRBIT3
W=19.2
L=1.2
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
C {devices/lab_pin.sym} 3320 950 0 0 {name=p537 lab=RBD3}
C {devices/lab_pin.sym} 3320 1010 0 0 {name=p538 lab=VSS}
C {devices/lab_pin.sym} 3280 980 0 0 {name=p539 lab=RG}
C {devices/lab_pin.sym} 3320 980 0 0 {name=p540 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 600 0 0 {name=MRST4
W=16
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
C {devices/lab_pin.sym} 3720 570 0 0 {name=p541 lab=RTAIL}
C {devices/lab_pin.sym} 3720 630 0 0 {name=p542 lab=RBD4}
C {devices/lab_pin.sym} 3680 600 0 0 {name=p543 lab=MODE4}
C {devices/lab_pin.sym} 3720 600 0 0 {name=p544 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 980 0 0 {name=MRBIT4
W=38.4
L=1.2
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
C {devices/lab_pin.sym} 3720 950 0 0 {name=p549 lab=RBD4}
C {devices/lab_pin.sym} 3720 1010 0 0 {name=p550 lab=VSS}
C {devices/lab_pin.sym} 3680 980 0 0 {name=p551 lab=RG}
C {devices/lab_pin.sym} 3720 980 0 0 {name=p552 lab=VSS}
T {160 uA} 3760 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MRSW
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
C {devices/lab_pin.sym} 2120 1170 0 0 {name=p553 lab=RDRAIN}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=p554 lab=RTAIL}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=p555 lab=VHI}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=p556 lab=VSS}
T {switch at 1/100} 2160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1320 0 0 {name=MRCAS
W=10
L=0.5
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
C {devices/lab_pin.sym} 2120 1290 0 0 {name=p557 lab=ATEST}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=p558 lab=RDRAIN}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=p559 lab=VCAS}
C {devices/lab_pin.sym} 2120 1320 0 0 {name=p560 lab=VSS}
T {cascode at 1/100} 2160 1300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p900 lab=VHI}
C {devices/capa.sym} 2400 -700 0 0 {name=CWTAIL
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=l9001 lab=TAIL}
C {devices/lab_pin.sym} 2400 -670 0 0 {name=l9002 lab=VSS}
T {wire estimate} 2420 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -700 0 0 {name=CWVBN
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 -730 0 0 {name=l9003 lab=VBN}
C {devices/lab_pin.sym} 2600 -670 0 0 {name=l9004 lab=VSS}
T {wire estimate} 2620 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 -700 0 0 {name=CWVBD
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 -730 0 0 {name=l9005 lab=VBD}
C {devices/lab_pin.sym} 2800 -670 0 0 {name=l9006 lab=VSS}
T {wire estimate} 2820 -760 0 0 0.2 0.2 {}
T {low-bit replica gate, on only in test} 4300 80 0 0 0.2 0.2 {}
T {A 1/100 copy of the 1 and 2 mA bits is a single 2.4 or 4.8 um finger, which falls in narrower model bins than the bits' 12 um fingers and ran 6 to 15% short. A copy of the reference device, in the bits' own fingers, sets RGLOW through ten units instead.} 4300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1100 0 0 {name=MRCOPY
W=24
L=1.2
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
C {devices/lab_pin.sym} 4320 1070 0 0 {name=p601 lab=RCOPY}
C {devices/lab_pin.sym} 4320 1130 0 0 {name=p602 lab=VSS}
C {devices/lab_pin.sym} 4280 1100 0 0 {name=p603 lab=RG}
C {devices/lab_pin.sym} 4320 1100 0 0 {name=p604 lab=VSS}
T {100 uA, as MREF, so its fingers bin as the bits'} 4360 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 900 0 0 {name=MRCASCOPY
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
C {devices/lab_pin.sym} 4320 870 0 0 {name=p605 lab=RPDIODE}
C {devices/lab_pin.sym} 4320 930 0 0 {name=p606 lab=RCOPY}
C {devices/lab_pin.sym} 4280 900 0 0 {name=p607 lab=VHI}
C {devices/lab_pin.sym} 4320 900 0 0 {name=p608 lab=VSS}
T {holds the copy's drain where the units' drains sit} 4360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 700 0 0 {name=MRPDIODE
W=320
L=8
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 670 0 0 {name=p609 lab=VDD}
C {devices/lab_pin.sym} 4320 730 0 0 {name=p610 lab=RPDIODE}
C {devices/lab_pin.sym} 4280 700 0 0 {name=p611 lab=RPDIODE}
C {devices/lab_pin.sym} 4320 700 0 0 {name=p612 lab=VDD}
T {lvt for 0.85 V at 1.62 V and -40 C, L=8 so the copy moves under 1% over its drain swing} 4360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 700 0 0 {name=MRPMIRROR
W=320
L=8
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 670 0 0 {name=p613 lab=VDD}
C {devices/lab_pin.sym} 5120 730 0 0 {name=p614 lab=RGLOW}
C {devices/lab_pin.sym} 5080 700 0 0 {name=p615 lab=RPDIODE}
C {devices/lab_pin.sym} 5120 700 0 0 {name=p616 lab=VDD}
T {as MRPDIODE} 5160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 900 0 0 {name=MRCASDIODE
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
C {devices/lab_pin.sym} 5120 870 0 0 {name=p617 lab=RGLOW}
C {devices/lab_pin.sym} 5120 930 0 0 {name=p618 lab=RDIODE}
C {devices/lab_pin.sym} 5080 900 0 0 {name=p619 lab=VHI}
C {devices/lab_pin.sym} 5120 900 0 0 {name=p620 lab=VSS}
T {as MRCASCOPY, at the same current} 5160 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1100 0 0 {name=MRDIODE
W=7.2
L=3.6
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 1070 0 0 {name=p621 lab=RDIODE}
C {devices/lab_pin.sym} 5120 1130 0 0 {name=p622 lab=VSS}
C {devices/lab_pin.sym} 5080 1100 0 0 {name=p623 lab=RGLOW}
C {devices/lab_pin.sym} 5120 1100 0 0 {name=p624 lab=VSS}
T {ten units at 10 uA} 5160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1300 0 0 {name=MROFFLOW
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
C {devices/lab_pin.sym} 5120 1270 0 0 {name=p625 lab=RGLOW}
C {devices/lab_pin.sym} 5120 1330 0 0 {name=p626 lab=VSS}
C {devices/lab_pin.sym} 5080 1300 0 0 {name=p627 lab=REPB}
C {devices/lab_pin.sym} 5120 1300 0 0 {name=p628 lab=VSS}
T {RGLOW to ground while REP_EN is low} 5160 1280 0 0 0.2 0.2 {}
