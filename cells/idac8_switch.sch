v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {40/0.35 drops under 30 mV in triode} 360 490 0 0 0.2 0.2 {}
T {40/0.35 drops under 30 mV in triode} 1660 490 0 0 0.2 0.2 {}
T {20/0.35, well on the segment. In series with MSWTI it has the on-resistance of one 10/0.35} 2960 490 0 0 0.2 0.2 {}
T {20/0.35, well on ITEST, so a tester holding ITEST above the segment node forward-biases no drain in the segment's well} 4260 490 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=SEGMENT}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=DUMP}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=ITEST}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=GATE_OUT}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=GATE_DUMP}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=GATE_TEST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MSWO
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l161 lab=IOUT}
C {lab_pin.sym} 280 500 0 0 {name=l162 lab=GATE_OUT}
C {lab_pin.sym} 320 470 0 0 {name=l163 lab=SEGMENT}
C {lab_pin.sym} 320 500 0 0 {name=l164 lab=SEGMENT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MSWD
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l209 lab=DUMP}
C {lab_pin.sym} 1580 500 0 0 {name=l210 lab=GATE_DUMP}
C {lab_pin.sym} 1620 470 0 0 {name=l211 lab=SEGMENT}
C {lab_pin.sym} 1620 500 0 0 {name=l212 lab=SEGMENT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 500 0 0 {name=MSWT
L=0.35
W=20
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
C {lab_pin.sym} 2920 530 0 0 {name=l257 lab=TEST_INNER}
C {lab_pin.sym} 2880 500 0 0 {name=l258 lab=GATE_TEST}
C {lab_pin.sym} 2920 470 0 0 {name=l259 lab=SEGMENT}
C {lab_pin.sym} 2920 500 0 0 {name=l260 lab=SEGMENT}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 500 0 0 {name=MSWTI
L=0.35
W=20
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
C {lab_pin.sym} 4220 530 0 0 {name=l305 lab=TEST_INNER}
C {lab_pin.sym} 4180 500 0 0 {name=l306 lab=GATE_TEST}
C {lab_pin.sym} 4220 470 0 0 {name=l307 lab=ITEST}
C {lab_pin.sym} 4220 500 0 0 {name=l308 lab=ITEST}

