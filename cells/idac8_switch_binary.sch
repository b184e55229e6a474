v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {20/0.35 for 40 uA, same drop as the unary switch} 360 490 0 0 0.2 0.2 {}
T {20/0.35 for 40 uA, same drop as the unary switch} 1660 490 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=SEGMENT}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=DUMP}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=GATE_OUT}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=GATE_DUMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MSWO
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
C {lab_pin.sym} 320 530 0 0 {name=l89 lab=IOUT}
C {lab_pin.sym} 280 500 0 0 {name=l90 lab=GATE_OUT}
C {lab_pin.sym} 320 470 0 0 {name=l91 lab=SEGMENT}
C {lab_pin.sym} 320 500 0 0 {name=l92 lab=SEGMENT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MSWD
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
C {lab_pin.sym} 1620 530 0 0 {name=l137 lab=DUMP}
C {lab_pin.sym} 1580 500 0 0 {name=l138 lab=GATE_DUMP}
C {lab_pin.sym} 1620 470 0 0 {name=l139 lab=SEGMENT}
C {lab_pin.sym} 1620 500 0 0 {name=l140 lab=SEGMENT}

