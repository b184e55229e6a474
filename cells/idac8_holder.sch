v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=VBN}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=VCN}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=VBP}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=VBC}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=IOUT}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=SENSE}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=DUMP}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=RKEEP
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=KEEP_SOURCE}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=VDDA}
T {unit copy, 50 kOhm for 5 uA} 80 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -460 0 0 {name=MKEEP
L=1.6
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 0 -490 0 0 {name=l4 lab=KEEP_SOURCE}
C {lab_pin.sym} -40 -460 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 0 -460 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 0 -430 0 0 {name=l7 lab=KEEP_DRAIN}
T {unit copy, keeps 5 uA in the sink at code 255} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -320 0 0 {name=MKEEPC
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 0 -350 0 0 {name=l8 lab=KEEP_DRAIN}
C {lab_pin.sym} -40 -320 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 0 -320 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 0 -290 0 0 {name=l11 lab=DUMP}
T {unit copy} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -600 0 0 {name=MDIODE
L=2
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 560 -600 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 600 -600 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 600 -570 0 0 {name=l15 lab=PBIAS}
T {2.5 uA, same density as the tail so it copies at low VSD} 660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -460 0 0 {name=MBIASC
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 600 -490 0 0 {name=l16 lab=PBIAS}
C {lab_pin.sym} 560 -460 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 600 -460 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 600 -430 0 0 {name=l19 lab=BIAS_LOW}
T {matches the bias block cascode} 660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -320 0 0 {name=MBIAS
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 600 -350 0 0 {name=l20 lab=BIAS_LOW}
C {lab_pin.sym} 560 -320 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 600 -320 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 600 -290 0 0 {name=l23 lab=VSS}
T {half a VBN unit, 2.5 uA} 660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -600 0 0 {name=MTAIL
L=2
W=28
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 1160 -600 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 1200 -600 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 1200 -570 0 0 {name=l27 lab=TAIL}
T {3.5 uA, weak inversion for 50 mV of margin at IOUT 0.9 V, VDDA 1.66 V, ss_cold} 1260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -460 0 0 {name=MINDUMP
L=1
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1200 -490 0 0 {name=l28 lab=TAIL}
C {lab_pin.sym} 1160 -460 0 0 {name=l29 lab=SENSE}
C {lab_pin.sym} 1200 -460 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 1200 -430 0 0 {name=l31 lab=MIRROR}
T {wide for low VSG at the top of the range, L 1 for gain} 1260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -320 0 0 {name=MINIOUT
L=1
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1200 -350 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 1160 -320 0 0 {name=l33 lab=IOUT}
C {lab_pin.sym} 1200 -320 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 1200 -290 0 0 {name=l35 lab=GATE}
T {matches MINDUMP} 1260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -180 0 0 {name=MLOADD
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 0 {name=l36 lab=MIRROR}
C {lab_pin.sym} 1160 -180 0 0 {name=l37 lab=MIRROR}
C {lab_pin.sym} 1200 -180 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1200 -150 0 0 {name=l39 lab=VSS}
T {lvt keeps MIRROR low, so the pair has headroom when DUMP dips} 1260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -40 0 0 {name=MLOAD
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1200 -70 0 0 {name=l40 lab=GATE}
C {lab_pin.sym} 1160 -40 0 0 {name=l41 lab=MIRROR}
C {lab_pin.sym} 1200 -40 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1200 -10 0 0 {name=l43 lab=VSS}
T {matches MLOADD} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -600 0 0 {name=MSINK
L=0.15
W=150
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l44 lab=DUMP}
C {lab_pin.sym} 1760 -600 0 0 {name=l45 lab=GATE}
C {lab_pin.sym} 1800 -600 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1800 -570 0 0 {name=l47 lab=VSS}
T {1.28 mA below 0.76 V of VGS, short for a small gate} 1860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -460 0 0 {name=RZERO
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -490 0 0 {name=l48 lab=GATE}
C {lab_pin.sym} 1800 -430 0 0 {name=l49 lab=ZERO}
C {lab_pin.sym} 1780 -460 0 0 {name=l50 lab=VSS}
T {above 1/gm of the sink at 5 uA, 85 C} 1880 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -320 0 0 {name=CMILLER model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -350 0 0 {name=l51 lab=DUMP}
C {lab_pin.sym} 1800 -290 0 0 {name=l52 lab=ZERO}
T {about 1 pF} 1880 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -180 0 0 {name=CDUMP model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -210 0 0 {name=l53 lab=DUMP}
C {lab_pin.sym} 1800 -150 0 0 {name=l54 lab=VSS}
T {about 2.6 pF, slows the DUMP rise for the kick, more costs margin at ff_hot} 1880 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -600 0 0 {name=MKICKB
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2400 -630 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 2360 -600 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 2400 -600 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 2400 -570 0 0 {name=l58 lab=KICK}
T {long, sets a rest current well under 1 uA} 2460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -460 0 0 {name=MKICKD
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2400 -490 0 0 {name=l59 lab=KICK}
C {lab_pin.sym} 2360 -460 0 0 {name=l60 lab=KICK}
C {lab_pin.sym} 2400 -460 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2400 -430 0 0 {name=l62 lab=VSS}
T {holds KICK just below threshold} 2460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -320 0 0 {name=CKICK model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -350 0 0 {name=l63 lab=DUMP}
C {lab_pin.sym} 2400 -290 0 0 {name=l64 lab=KICK}
T {about 0.8 pF, couples a fast DUMP rise into KICK} 2480 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -180 0 0 {name=MKICK
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2400 -210 0 0 {name=l65 lab=BOOST}
C {lab_pin.sym} 2360 -180 0 0 {name=l66 lab=KICK}
C {lab_pin.sym} 2400 -180 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2400 -150 0 0 {name=l68 lab=VSS}
T {twelve times MKICKD} 2460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -40 0 0 {name=MPULL
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2400 -70 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 2360 -40 0 0 {name=l70 lab=PBIAS}
C {lab_pin.sym} 2400 -40 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 2400 -10 0 0 {name=l72 lab=BOOST}
T {holds BOOST at VDDA against the rest current of MKICK} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 100 0 0 {name=MBOOST
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 2360 100 0 0 {name=l74 lab=BOOST}
C {lab_pin.sym} 2400 100 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 2400 130 0 0 {name=l76 lab=GATE}
T {standard Vt, its leakage at ff_hot sets the offset at code 255} 2460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -600 0 0 {name=MFLOORB
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3000 -630 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 2960 -600 0 0 {name=l78 lab=PBIAS}
C {lab_pin.sym} 3000 -600 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 3000 -570 0 0 {name=l80 lab=FLOOR}
T {about 0.12 uA} 3060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 -460 0 0 {name=MFLOORR
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3000 -490 0 0 {name=l81 lab=FLOOR}
C {lab_pin.sym} 2960 -460 0 0 {name=l82 lab=FLOOR}
C {lab_pin.sym} 3000 -460 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 3000 -430 0 0 {name=l84 lab=FLOOR_LOW}
T {replica of MFLOOR} 3060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 -320 0 0 {name=MSINKR
L=0.15
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3000 -350 0 0 {name=l85 lab=FLOOR_LOW}
C {lab_pin.sym} 2960 -320 0 0 {name=l86 lab=FLOOR_LOW}
C {lab_pin.sym} 3000 -320 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3000 -290 0 0 {name=l88 lab=VSS}
T {sink replica, puts the floor below the 5 uA gate voltage} 3060 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 -180 0 0 {name=MFLOOR
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3000 -210 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 2960 -180 0 0 {name=l90 lab=FLOOR}
C {lab_pin.sym} 3000 -180 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3000 -150 0 0 {name=l92 lab=GATE}
T {follower, stops the OTA from pulling GATE to 0 V on a rising code} 3060 -190 0 0 0.2 0.2 {}
