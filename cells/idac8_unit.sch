v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {50 kOhm sets 5 uA with 0.25 V across it, which leaves MC its margin at ff, 85 C and VDDA 1.71 V} 60 -250 0 0 0.2 0.2 {}
T {two fingers around a shared drain, W x L 32 um2 for 1.9 mV of Vt spread, W/L 12.5 for a Vdsat near 0.14 V at ss_hot} 60 -90 0 0 0.2 0.2 {}
T {two fingers halve the drain junction on the quiet segment node, Vdsat near 0.11 V at ss_hot} 60 70 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=VBP}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VBC}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -250 0 0 {name=R1
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -280 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -220 0 0 {name=l2 lab=SOURCE}
C {lab_pin.sym} -20 -250 0 0 {name=l3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -90 0 0 {name=MP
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
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=SOURCE}
C {lab_pin.sym} -40 -90 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 0 -60 0 0 {name=l7 lab=DRAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 70 0 0 {name=MC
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
C {lab_pin.sym} 0 40 0 0 {name=l8 lab=DRAIN}
C {lab_pin.sym} -40 70 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 0 70 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 0 100 0 0 {name=l11 lab=OUT}
