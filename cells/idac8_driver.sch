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
T {hvt, leaks little with VDDD below VDDA} -240 -310 0 0 0.2 0.2 {}
T {minimum, long for leakage} -240 -210 0 0 0.2 0.2 {}
T {L 0.3 keeps ff_hot leakage in pA} 60 -310 0 0 0.2 0.2 {}
T {minimum width} 60 -210 0 0 0.2 0.2 {}
T {NON-OVERLAP LOGIC} 500 -720 0 0 0.3 0.3 {}
T {L 0.3 for leakage at ff_hot} 560 -610 0 0 0.2 0.2 {}
T {L 0.3 for leakage at ff_hot} 1260 -610 0 0 0.2 0.2 {}
T {L 0.3 for leakage at ff_hot} 1960 -610 0 0 0.2 0.2 {}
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
T {TEST WAY} 2300 80 0 0 0.3 0.3 {}
T {balanced against the n side for matched edges} 2660 190 0 0 0.2 0.2 {}
T {about 0.5 ns into the switch gate} 2660 290 0 0 0.2 0.2 {}
T {weak, so CONFIRM rises late} 2960 190 0 0 0.2 0.2 {}
T {strong, trips only with the gate near VSS} 2960 290 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -640 0 0 {name=p0 lab=VGATE}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ON}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=SELECT}
C {opin.sym} -600 -440 0 0 {name=p5 lab=GATE_OUT}
C {opin.sym} -600 -400 0 0 {name=p6 lab=GATE_DUMP}
C {opin.sym} -600 -360 0 0 {name=p7 lab=GATE_TEST}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -300 0 0 {name=MSEL1P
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
C {lab_pin.sym} -280 -270 0 0 {name=l17 lab=SELECT_B}
C {lab_pin.sym} -320 -300 0 0 {name=l18 lab=SELECT}
C {lab_pin.sym} -280 -330 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} -280 -300 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MSEL1N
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
C {lab_pin.sym} -280 -230 0 0 {name=l21 lab=SELECT_B}
C {lab_pin.sym} -320 -200 0 0 {name=l22 lab=SELECT}
C {lab_pin.sym} -280 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -280 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MSEL2P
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
C {lab_pin.sym} 20 -270 0 0 {name=l25 lab=SELECT_BUF}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=SELECT_B}
C {lab_pin.sym} 20 -330 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 -300 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MSEL2N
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
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=SELECT_BUF}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=SELECT_B}
C {lab_pin.sym} 20 -170 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MOAOP1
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
C {lab_pin.sym} 520 -570 0 0 {name=l33 lab=STACK_OUT1}
C {lab_pin.sym} 480 -600 0 0 {name=l34 lab=CONFIRM_DUMP}
C {lab_pin.sym} 520 -630 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 520 -600 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MOAOP2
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
C {lab_pin.sym} 520 -470 0 0 {name=l37 lab=ENABLE_OUT}
C {lab_pin.sym} 480 -500 0 0 {name=l38 lab=CONFIRM_TEST}
C {lab_pin.sym} 520 -530 0 0 {name=l39 lab=STACK_OUT1}
C {lab_pin.sym} 520 -500 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MOAON1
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
C {lab_pin.sym} 520 -430 0 0 {name=l41 lab=ENABLE_OUT}
C {lab_pin.sym} 480 -400 0 0 {name=l42 lab=CONFIRM_DUMP}
C {lab_pin.sym} 520 -370 0 0 {name=l43 lab=SINK_OUT}
C {lab_pin.sym} 520 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MOAON2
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
C {lab_pin.sym} 520 -330 0 0 {name=l45 lab=ENABLE_OUT}
C {lab_pin.sym} 480 -300 0 0 {name=l46 lab=CONFIRM_TEST}
C {lab_pin.sym} 520 -270 0 0 {name=l47 lab=SINK_OUT}
C {lab_pin.sym} 520 -300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MOAOP3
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
C {lab_pin.sym} 820 -570 0 0 {name=l49 lab=STACK_OUT2}
C {lab_pin.sym} 780 -600 0 0 {name=l50 lab=ON_B}
C {lab_pin.sym} 820 -630 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 820 -600 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MOAOP4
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
C {lab_pin.sym} 820 -470 0 0 {name=l53 lab=ENABLE_OUT}
C {lab_pin.sym} 780 -500 0 0 {name=l54 lab=SELECT_BUF}
C {lab_pin.sym} 820 -530 0 0 {name=l55 lab=STACK_OUT2}
C {lab_pin.sym} 820 -500 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MOAON3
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
C {lab_pin.sym} 820 -430 0 0 {name=l57 lab=SINK_OUT}
C {lab_pin.sym} 780 -400 0 0 {name=l58 lab=ON_B}
C {lab_pin.sym} 820 -370 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MOAON4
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
C {lab_pin.sym} 820 -330 0 0 {name=l61 lab=SINK_OUT}
C {lab_pin.sym} 780 -300 0 0 {name=l62 lab=SELECT_BUF}
C {lab_pin.sym} 820 -270 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MOADP1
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
C {lab_pin.sym} 1220 -570 0 0 {name=l65 lab=STACK_DUMP1}
C {lab_pin.sym} 1180 -600 0 0 {name=l66 lab=CONFIRM_OUT}
C {lab_pin.sym} 1220 -630 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1220 -600 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MOADP2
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
C {lab_pin.sym} 1220 -470 0 0 {name=l69 lab=ENABLE_DUMP}
C {lab_pin.sym} 1180 -500 0 0 {name=l70 lab=CONFIRM_TEST}
C {lab_pin.sym} 1220 -530 0 0 {name=l71 lab=STACK_DUMP1}
C {lab_pin.sym} 1220 -500 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MOADN1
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
C {lab_pin.sym} 1220 -430 0 0 {name=l73 lab=ENABLE_DUMP}
C {lab_pin.sym} 1180 -400 0 0 {name=l74 lab=CONFIRM_OUT}
C {lab_pin.sym} 1220 -370 0 0 {name=l75 lab=SINK_DUMP}
C {lab_pin.sym} 1220 -400 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MOADN2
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
C {lab_pin.sym} 1220 -330 0 0 {name=l77 lab=ENABLE_DUMP}
C {lab_pin.sym} 1180 -300 0 0 {name=l78 lab=CONFIRM_TEST}
C {lab_pin.sym} 1220 -270 0 0 {name=l79 lab=SINK_DUMP}
C {lab_pin.sym} 1220 -300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MOADP3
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
C {lab_pin.sym} 1520 -570 0 0 {name=l81 lab=STACK_DUMP2}
C {lab_pin.sym} 1480 -600 0 0 {name=l82 lab=ON_BUF}
C {lab_pin.sym} 1520 -630 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1520 -600 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MOADP4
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
C {lab_pin.sym} 1520 -470 0 0 {name=l85 lab=ENABLE_DUMP}
C {lab_pin.sym} 1480 -500 0 0 {name=l86 lab=SELECT_BUF}
C {lab_pin.sym} 1520 -530 0 0 {name=l87 lab=STACK_DUMP2}
C {lab_pin.sym} 1520 -500 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MOADN3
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
C {lab_pin.sym} 1520 -430 0 0 {name=l89 lab=SINK_DUMP}
C {lab_pin.sym} 1480 -400 0 0 {name=l90 lab=ON_BUF}
C {lab_pin.sym} 1520 -370 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 -400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MOADN4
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
C {lab_pin.sym} 1520 -330 0 0 {name=l93 lab=SINK_DUMP}
C {lab_pin.sym} 1480 -300 0 0 {name=l94 lab=SELECT_BUF}
C {lab_pin.sym} 1520 -270 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 -300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=MOATP1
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
C {lab_pin.sym} 1920 -570 0 0 {name=l97 lab=STACK_TEST1}
C {lab_pin.sym} 1880 -600 0 0 {name=l98 lab=CONFIRM_OUT}
C {lab_pin.sym} 1920 -630 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 1920 -600 0 0 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MOATP2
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
C {lab_pin.sym} 1920 -470 0 0 {name=l101 lab=ENABLE_TEST}
C {lab_pin.sym} 1880 -500 0 0 {name=l102 lab=CONFIRM_DUMP}
C {lab_pin.sym} 1920 -530 0 0 {name=l103 lab=STACK_TEST1}
C {lab_pin.sym} 1920 -500 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MOATN1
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
C {lab_pin.sym} 1920 -430 0 0 {name=l105 lab=ENABLE_TEST}
C {lab_pin.sym} 1880 -400 0 0 {name=l106 lab=CONFIRM_OUT}
C {lab_pin.sym} 1920 -370 0 0 {name=l107 lab=SINK_TEST}
C {lab_pin.sym} 1920 -400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MOATN2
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
C {lab_pin.sym} 1920 -330 0 0 {name=l109 lab=ENABLE_TEST}
C {lab_pin.sym} 1880 -300 0 0 {name=l110 lab=CONFIRM_DUMP}
C {lab_pin.sym} 1920 -270 0 0 {name=l111 lab=SINK_TEST}
C {lab_pin.sym} 1920 -300 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MOATP3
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
C {lab_pin.sym} 2220 -570 0 0 {name=l113 lab=ENABLE_TEST}
C {lab_pin.sym} 2180 -600 0 0 {name=l114 lab=SELECT_B}
C {lab_pin.sym} 2220 -630 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 2220 -600 0 0 {name=l116 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MOATN3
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
C {lab_pin.sym} 2220 -430 0 0 {name=l117 lab=SINK_TEST}
C {lab_pin.sym} 2180 -400 0 0 {name=l118 lab=SELECT_B}
C {lab_pin.sym} 2220 -370 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2220 -400 0 0 {name=l120 lab=VSS}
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
C {lab_pin.sym} 20 230 0 0 {name=l129 lab=GATE_OUT}
C {lab_pin.sym} -20 200 0 0 {name=l130 lab=ENABLE_OUT}
C {lab_pin.sym} 20 170 0 0 {name=l131 lab=VGATE}
C {lab_pin.sym} 20 200 0 0 {name=l132 lab=VGATE}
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
C {lab_pin.sym} 20 270 0 0 {name=l133 lab=GATE_OUT}
C {lab_pin.sym} -20 300 0 0 {name=l134 lab=ENABLE_OUT}
C {lab_pin.sym} 20 330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l136 lab=VSS}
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
C {lab_pin.sym} 320 230 0 0 {name=l153 lab=CONFIRM_OUT}
C {lab_pin.sym} 280 200 0 0 {name=l154 lab=GATE_OUT}
C {lab_pin.sym} 320 170 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 320 200 0 0 {name=l156 lab=VDDA}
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
C {lab_pin.sym} 320 270 0 0 {name=l157 lab=CONFIRM_OUT}
C {lab_pin.sym} 280 300 0 0 {name=l158 lab=GATE_OUT}
C {lab_pin.sym} 320 330 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l160 lab=VSS}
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
C {lab_pin.sym} 1320 230 0 0 {name=l177 lab=GATE_DUMP}
C {lab_pin.sym} 1280 200 0 0 {name=l178 lab=ENABLE_DUMP}
C {lab_pin.sym} 1320 170 0 0 {name=l179 lab=VGATE}
C {lab_pin.sym} 1320 200 0 0 {name=l180 lab=VGATE}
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
C {lab_pin.sym} 1320 270 0 0 {name=l181 lab=GATE_DUMP}
C {lab_pin.sym} 1280 300 0 0 {name=l182 lab=ENABLE_DUMP}
C {lab_pin.sym} 1320 330 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l184 lab=VSS}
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
C {lab_pin.sym} 1620 230 0 0 {name=l201 lab=CONFIRM_DUMP}
C {lab_pin.sym} 1580 200 0 0 {name=l202 lab=GATE_DUMP}
C {lab_pin.sym} 1620 170 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 1620 200 0 0 {name=l204 lab=VDDA}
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
C {lab_pin.sym} 1620 270 0 0 {name=l205 lab=CONFIRM_DUMP}
C {lab_pin.sym} 1580 300 0 0 {name=l206 lab=GATE_DUMP}
C {lab_pin.sym} 1620 330 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MDRVTP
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
C {lab_pin.sym} 2620 230 0 0 {name=l225 lab=GATE_TEST}
C {lab_pin.sym} 2580 200 0 0 {name=l226 lab=ENABLE_TEST}
C {lab_pin.sym} 2620 170 0 0 {name=l227 lab=VGATE}
C {lab_pin.sym} 2620 200 0 0 {name=l228 lab=VGATE}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MDRVTN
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
C {lab_pin.sym} 2620 270 0 0 {name=l229 lab=GATE_TEST}
C {lab_pin.sym} 2580 300 0 0 {name=l230 lab=ENABLE_TEST}
C {lab_pin.sym} 2620 330 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2620 300 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=MSNSTP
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
C {lab_pin.sym} 2920 230 0 0 {name=l249 lab=CONFIRM_TEST}
C {lab_pin.sym} 2880 200 0 0 {name=l250 lab=GATE_TEST}
C {lab_pin.sym} 2920 170 0 0 {name=l251 lab=VDDA}
C {lab_pin.sym} 2920 200 0 0 {name=l252 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MSNSTN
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
C {lab_pin.sym} 2920 270 0 0 {name=l253 lab=CONFIRM_TEST}
C {lab_pin.sym} 2880 300 0 0 {name=l254 lab=GATE_TEST}
C {lab_pin.sym} 2920 330 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2920 300 0 0 {name=l256 lab=VSS}
