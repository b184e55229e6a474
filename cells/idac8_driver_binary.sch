v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {INPUTS} -300 -720 0 0 0.3 0.3 {}
T {hvt, leaks little with VDDD below VDDA} -240 -610 0 0 0.2 0.2 {}
T {minimum, long for leakage} -240 -510 0 0 0.2 0.2 {}
T {L 0.3 keeps ff_hot leakage in pA} 60 -610 0 0 0.2 0.2 {}
T {minimum width} 60 -510 0 0 0.2 0.2 {}
T {NON-OVERLAP LOGIC} 500 -720 0 0 0.3 0.3 {}
T {L 0.3 for leakage at ff_hot} 560 -610 0 0 0.2 0.2 {}
T {L 0.3 for leakage at ff_hot} 1260 -610 0 0 0.2 0.2 {}
T {DRIVERS} -300 0 0 0 0.3 0.3 {}
T {output stages on the quiet gate rail, so an off gate does not carry the supply ripple} -300 40 0 0 0.2 0.2 {}
T {OUT WAY} -300 80 0 0 0.3 0.3 {}
T {weak, so the out switch lets go over a few ns and the holder can follow DUMP} 60 190 0 0 0.2 0.2 {}
T {about 0.5 ns into the switch gate} 60 290 0 0 0.2 0.2 {}
T {weak, so CONFIRM rises late} 360 190 0 0 0.2 0.2 {}
T {strong, trips only with the gate near VSS} 360 290 0 0 0.2 0.2 {}
T {DUMP WAY} 1000 80 0 0 0.3 0.3 {}
T {balanced against the n side for matched edges} 1360 190 0 0 0.2 0.2 {}
T {about 0.5 ns into the switch gate} 1360 290 0 0 0.2 0.2 {}
T {weak, so CONFIRM rises late} 1660 190 0 0 0.2 0.2 {}
T {strong, trips only with the gate near VSS} 1660 290 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -640 0 0 {name=p0 lab=VGATE}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ON}
C {opin.sym} -600 -480 0 0 {name=p4 lab=GATE_OUT}
C {opin.sym} -600 -440 0 0 {name=p5 lab=GATE_DUMP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -600 0 0 {name=MON1P
L=0.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} -280 -570 0 0 {name=l1 lab=ON_B}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=ON}
C {lab_pin.sym} -280 -630 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=MON1N
L=0.3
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
C {lab_pin.sym} -280 -530 0 0 {name=l5 lab=ON_B}
C {lab_pin.sym} -320 -500 0 0 {name=l6 lab=ON}
C {lab_pin.sym} -280 -470 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MON2P
L=0.3
W=0.84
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
C {lab_pin.sym} 20 -570 0 0 {name=l9 lab=ON_BUF}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=ON_B}
C {lab_pin.sym} 20 -630 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MON2N
L=0.3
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
C {lab_pin.sym} 20 -530 0 0 {name=l13 lab=ON_BUF}
C {lab_pin.sym} -20 -500 0 0 {name=l14 lab=ON_B}
C {lab_pin.sym} 20 -470 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -500 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MNAOP1
L=0.3
W=0.84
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
C {lab_pin.sym} 520 -570 0 0 {name=l17 lab=ENABLE_OUT}
C {lab_pin.sym} 480 -600 0 0 {name=l18 lab=CONFIRM_DUMP}
C {lab_pin.sym} 520 -630 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 520 -600 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MNAOP2
L=0.3
W=0.84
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
C {lab_pin.sym} 820 -570 0 0 {name=l21 lab=ENABLE_OUT}
C {lab_pin.sym} 780 -600 0 0 {name=l22 lab=ON_B}
C {lab_pin.sym} 820 -630 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 820 -600 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MNAON1
L=0.3
W=0.84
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
C {lab_pin.sym} 520 -430 0 0 {name=l25 lab=ENABLE_OUT}
C {lab_pin.sym} 480 -400 0 0 {name=l26 lab=CONFIRM_DUMP}
C {lab_pin.sym} 520 -370 0 0 {name=l27 lab=SINK_OUT}
C {lab_pin.sym} 520 -400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MNAON2
L=0.3
W=0.84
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
C {lab_pin.sym} 820 -430 0 0 {name=l29 lab=SINK_OUT}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=ON_B}
C {lab_pin.sym} 820 -370 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MNADP1
L=0.3
W=0.84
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
C {lab_pin.sym} 1220 -570 0 0 {name=l33 lab=ENABLE_DUMP}
C {lab_pin.sym} 1180 -600 0 0 {name=l34 lab=CONFIRM_OUT}
C {lab_pin.sym} 1220 -630 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 1220 -600 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MNADP2
L=0.3
W=0.84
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
C {lab_pin.sym} 1520 -570 0 0 {name=l37 lab=ENABLE_DUMP}
C {lab_pin.sym} 1480 -600 0 0 {name=l38 lab=ON_BUF}
C {lab_pin.sym} 1520 -630 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 1520 -600 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNADN1
L=0.3
W=0.84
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
C {lab_pin.sym} 1220 -430 0 0 {name=l41 lab=ENABLE_DUMP}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 lab=CONFIRM_OUT}
C {lab_pin.sym} 1220 -370 0 0 {name=l43 lab=SINK_DUMP}
C {lab_pin.sym} 1220 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MNADN2
L=0.3
W=0.84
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
C {lab_pin.sym} 1520 -430 0 0 {name=l45 lab=SINK_DUMP}
C {lab_pin.sym} 1480 -400 0 0 {name=l46 lab=ON_BUF}
C {lab_pin.sym} 1520 -370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MDRVOP
L=2
W=0.42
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
C {lab_pin.sym} 20 230 0 0 {name=l57 lab=GATE_OUT}
C {lab_pin.sym} -20 200 0 0 {name=l58 lab=ENABLE_OUT}
C {lab_pin.sym} 20 170 0 0 {name=l59 lab=VGATE}
C {lab_pin.sym} 20 200 0 0 {name=l60 lab=VGATE}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDRVON
L=0.3
W=1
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
C {lab_pin.sym} 20 270 0 0 {name=l61 lab=GATE_OUT}
C {lab_pin.sym} -20 300 0 0 {name=l62 lab=ENABLE_OUT}
C {lab_pin.sym} 20 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MSNSOP
L=0.5
W=0.84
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
C {lab_pin.sym} 320 230 0 0 {name=l81 lab=CONFIRM_OUT}
C {lab_pin.sym} 280 200 0 0 {name=l82 lab=GATE_OUT}
C {lab_pin.sym} 320 170 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 320 200 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSNSON
L=0.3
W=0.84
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
C {lab_pin.sym} 320 270 0 0 {name=l85 lab=CONFIRM_OUT}
C {lab_pin.sym} 280 300 0 0 {name=l86 lab=GATE_OUT}
C {lab_pin.sym} 320 330 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MDRVDP
L=0.3
W=3.5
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
C {lab_pin.sym} 1320 230 0 0 {name=l105 lab=GATE_DUMP}
C {lab_pin.sym} 1280 200 0 0 {name=l106 lab=ENABLE_DUMP}
C {lab_pin.sym} 1320 170 0 0 {name=l107 lab=VGATE}
C {lab_pin.sym} 1320 200 0 0 {name=l108 lab=VGATE}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MDRVDN
L=0.3
W=1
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
C {lab_pin.sym} 1320 270 0 0 {name=l109 lab=GATE_DUMP}
C {lab_pin.sym} 1280 300 0 0 {name=l110 lab=ENABLE_DUMP}
C {lab_pin.sym} 1320 330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MSNSDP
L=0.5
W=0.84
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
C {lab_pin.sym} 1620 230 0 0 {name=l129 lab=CONFIRM_DUMP}
C {lab_pin.sym} 1580 200 0 0 {name=l130 lab=GATE_DUMP}
C {lab_pin.sym} 1620 170 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 1620 200 0 0 {name=l132 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MSNSDN
L=0.3
W=0.84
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
C {lab_pin.sym} 1620 270 0 0 {name=l133 lab=CONFIRM_DUMP}
C {lab_pin.sym} 1580 300 0 0 {name=l134 lab=GATE_DUMP}
C {lab_pin.sym} 1620 330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l136 lab=VSS}
