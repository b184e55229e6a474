v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {about 2 kOhm of series poly between the pin and the cascode gates} -360 -210 0 0 0.2 0.2 {}
T {53 kOhm holds VCN 0.26 V above VBN, which keeps the bottom devices 60 mV out of triode at ff_hot} -360 -70 0 0 0.2 0.2 {}
T {4/1, the same cascode as every sink} -360 90 0 0 0.2 0.2 {}
T {16/8 sinks 5 uA at VBN, 128 um2, so mismatch moves the copy 0.6 % (one sigma)} -360 230 0 0 0.2 0.2 {}
T {a copy of MN_IN_CAS for each reference unit, A here and B to D below} -60 90 0 0 0.2 0.2 {}
T {four separate copies of MN_IN at its VDS sink 20 uA, so IREF is copied within 0.12 % and each draws its own mismatch} -60 230 0 0 0.2 0.2 {}
T {unit resistor, so VBC follows the resistor corner} 240 -210 0 0 0.2 0.2 {}
T {4/1.5 splits the stack so MP and MC both stay about 60 mV out of triode at 1.66 V} 240 -70 0 0 0.2 0.2 {}
T {5 uA copy for the VBC generator} 240 230 0 0 0.2 0.2 {}
T {4/1, the same cascode as every sink} 240 90 0 0 0.2 0.2 {}
T {second unit copy, same sizes as A} 840 -450 0 0 0.2 0.2 {}
T {unit resistor} 540 -450 0 0 0.2 0.2 {}
T {unit MP, 20/1.6 in two fingers} 540 -310 0 0 0.2 0.2 {}
T {unit MC, drain on VBP closes the diode across the cascode} 540 -170 0 0 0.2 0.2 {}
T {lvt PMOS held in inversion, 320 pF against the drawn array's 0.16 pF from VBP to VSS. The four reference units settle it after power-up as fast as two settled 160 pF} 1140 -210 0 0 0.2 0.2 {}
T {46 pF, which still settles VBC well ahead of VBP at power-up} 1140 -10 0 0 0.2 0.2 {}
T {GATE RAIL} 1500 -320 0 0 0.3 0.3 {}
T {about 40 kOhm, which with C_GATE keeps the rail corner below 55 kHz at res low} 1540 -210 0 0 0.2 0.2 {}
T {about 85 pF in inversion, so one full-scale step dips the rail by about 25 mV and alternating steps by under 60 mV} 1540 -10 0 0 0.2 0.2 {}
C {iopin.sym} -700 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -700 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=IREF}
C {opin.sym} -700 -520 0 0 {name=p4 lab=VBP}
C {opin.sym} -700 -480 0 0 {name=p5 lab=VBC}
C {opin.sym} -700 -440 0 0 {name=p6 lab=VBN}
C {opin.sym} -700 -400 0 0 {name=p7 lab=VCN}
C {opin.sym} -700 -360 0 0 {name=p8 lab=VGATE}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -200 0 0 {name=R_PIN
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 -230 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -400 -170 0 0 {name=l2 lab=VCN}
C {lab_pin.sym} -420 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -60 0 0 {name=R_SHIFT
L=52
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 -90 0 0 {name=l4 lab=VCN}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} -420 -60 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 100 0 0 {name=MN_IN_CAS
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
C {lab_pin.sym} -400 70 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} -440 100 0 0 {name=l8 lab=VCN}
C {lab_pin.sym} -400 100 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -400 130 0 0 {name=l10 lab=MIRROR_IN}
C {sky130_fd_pr/nfet_01v8.sym} -420 240 0 0 {name=MN_IN
L=8
W=16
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
C {lab_pin.sym} -400 210 0 0 {name=l11 lab=MIRROR_IN}
C {lab_pin.sym} -440 240 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} -400 240 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -400 270 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=MN_REF_CAS_A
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
C {lab_pin.sym} -100 70 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} -140 100 0 0 {name=l16 lab=VCN}
C {lab_pin.sym} -100 100 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -100 130 0 0 {name=l18 lab=REFERENCE_TAIL_A}
C {sky130_fd_pr/nfet_01v8.sym} -120 240 0 0 {name=MN_REF_A
L=8
W=16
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
C {lab_pin.sym} -100 210 0 0 {name=l19 lab=REFERENCE_TAIL_A}
C {lab_pin.sym} -140 240 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} -100 240 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -100 270 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 420 0 0 {name=MN_REF_CAS_B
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
C {lab_pin.sym} -100 390 0 0 {name=l915 lab=VBP}
C {lab_pin.sym} -140 420 0 0 {name=l916 lab=VCN}
C {lab_pin.sym} -100 420 0 0 {name=l917 lab=VSS}
C {lab_pin.sym} -100 450 0 0 {name=l918 lab=REFERENCE_TAIL_B}
C {sky130_fd_pr/nfet_01v8.sym} -120 560 0 0 {name=MN_REF_B
L=8
W=16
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
C {lab_pin.sym} -100 530 0 0 {name=l919 lab=REFERENCE_TAIL_B}
C {lab_pin.sym} -140 560 0 0 {name=l920 lab=VBN}
C {lab_pin.sym} -100 560 0 0 {name=l921 lab=VSS}
C {lab_pin.sym} -100 590 0 0 {name=l922 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=R_VBC
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 200 -170 0 0 {name=l24 lab=GEN_SOURCE}
C {lab_pin.sym} 180 -200 0 0 {name=l25 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -60 0 0 {name=MP_VBC
L=1.5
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
C {lab_pin.sym} 200 -90 0 0 {name=l26 lab=GEN_SOURCE}
C {lab_pin.sym} 160 -60 0 0 {name=l27 lab=VBC}
C {lab_pin.sym} 200 -60 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 200 -30 0 0 {name=l29 lab=VBC}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MN_VBC_CAS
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
C {lab_pin.sym} 200 70 0 0 {name=l30 lab=VBC}
C {lab_pin.sym} 160 100 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 200 100 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 200 130 0 0 {name=l33 lab=CASCODE_TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 180 240 0 0 {name=MN_VBC
L=8
W=16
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
C {lab_pin.sym} 200 210 0 0 {name=l34 lab=CASCODE_TAIL}
C {lab_pin.sym} 160 240 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 200 240 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 200 270 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -440 0 0 {name=R_REF_A
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -470 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 500 -410 0 0 {name=l39 lab=REF_A_SOURCE}
C {lab_pin.sym} 480 -440 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=MP_REF_A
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
C {lab_pin.sym} 500 -330 0 0 {name=l41 lab=REF_A_SOURCE}
C {lab_pin.sym} 460 -300 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 500 -300 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 500 -270 0 0 {name=l44 lab=REF_A_DRAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 0 {name=MC_REF_A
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
C {lab_pin.sym} 500 -190 0 0 {name=l45 lab=REF_A_DRAIN}
C {lab_pin.sym} 460 -160 0 0 {name=l46 lab=VBC}
C {lab_pin.sym} 500 -160 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 500 -130 0 0 {name=l48 lab=VBP}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -440 0 0 {name=R_REF_B
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -470 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 800 -410 0 0 {name=l50 lab=REF_B_SOURCE}
C {lab_pin.sym} 780 -440 0 0 {name=l51 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -300 0 0 {name=MP_REF_B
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
C {lab_pin.sym} 800 -330 0 0 {name=l52 lab=REF_B_SOURCE}
C {lab_pin.sym} 760 -300 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 800 -300 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 800 -270 0 0 {name=l55 lab=REF_B_DRAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -160 0 0 {name=MC_REF_B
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
C {lab_pin.sym} 800 -190 0 0 {name=l56 lab=REF_B_DRAIN}
C {lab_pin.sym} 760 -160 0 0 {name=l57 lab=VBC}
C {lab_pin.sym} 800 -160 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 800 -130 0 0 {name=l59 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=C_VBP
L=10
W=10
nf=1
mult=444
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 1060 -200 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1100 -200 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1100 -170 0 0 {name=l63 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=C_VBC
L=10
W=10
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l64 lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l65 lab=VBC}
C {lab_pin.sym} 1100 0 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 1100 30 0 0 {name=l67 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -200 0 0 {name=R_GATE
L=39
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l68 lab=VDDA}
C {lab_pin.sym} 1500 -170 0 0 {name=l69 lab=VGATE}
C {lab_pin.sym} 1480 -200 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=C_GATE
L=10
W=10
nf=1
mult=110
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l72 lab=VGATE}
C {lab_pin.sym} 1500 0 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1500 30 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 740 0 0 {name=MN_REF_CAS_C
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
C {lab_pin.sym} -100 710 0 0 {name=l9001 lab=VBP}
C {lab_pin.sym} -140 740 0 0 {name=l9002 lab=VCN}
C {lab_pin.sym} -100 740 0 0 {name=l9003 lab=VSS}
C {lab_pin.sym} -100 770 0 0 {name=l9004 lab=REFERENCE_TAIL_C}
C {sky130_fd_pr/nfet_01v8.sym} -120 880 0 0 {name=MN_REF_C
L=8
W=16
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
C {lab_pin.sym} -100 850 0 0 {name=l9005 lab=REFERENCE_TAIL_C}
C {lab_pin.sym} -140 880 0 0 {name=l9006 lab=VBN}
C {lab_pin.sym} -100 880 0 0 {name=l9007 lab=VSS}
C {lab_pin.sym} -100 910 0 0 {name=l9008 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 560 0 0 {name=R_REF_C
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 530 0 0 {name=l9009 lab=VDDA}
C {lab_pin.sym} 800 590 0 0 {name=l9010 lab=REF_C_SOURCE}
C {lab_pin.sym} 780 560 0 0 {name=l9011 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 700 0 0 {name=MP_REF_C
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
C {lab_pin.sym} 800 670 0 0 {name=l9012 lab=REF_C_SOURCE}
C {lab_pin.sym} 760 700 0 0 {name=l9013 lab=VBP}
C {lab_pin.sym} 800 700 0 0 {name=l9014 lab=VDDA}
C {lab_pin.sym} 800 730 0 0 {name=l9015 lab=REF_C_DRAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 840 0 0 {name=MC_REF_C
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
C {lab_pin.sym} 800 810 0 0 {name=l9016 lab=REF_C_DRAIN}
C {lab_pin.sym} 760 840 0 0 {name=l9017 lab=VBC}
C {lab_pin.sym} 800 840 0 0 {name=l9018 lab=VDDA}
C {lab_pin.sym} 800 870 0 0 {name=l9019 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -120 1060 0 0 {name=MN_REF_CAS_D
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
C {lab_pin.sym} -100 1030 0 0 {name=l9020 lab=VBP}
C {lab_pin.sym} -140 1060 0 0 {name=l9021 lab=VCN}
C {lab_pin.sym} -100 1060 0 0 {name=l9022 lab=VSS}
C {lab_pin.sym} -100 1090 0 0 {name=l9023 lab=REFERENCE_TAIL_D}
C {sky130_fd_pr/nfet_01v8.sym} -120 1200 0 0 {name=MN_REF_D
L=8
W=16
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
C {lab_pin.sym} -100 1170 0 0 {name=l9024 lab=REFERENCE_TAIL_D}
C {lab_pin.sym} -140 1200 0 0 {name=l9025 lab=VBN}
C {lab_pin.sym} -100 1200 0 0 {name=l9026 lab=VSS}
C {lab_pin.sym} -100 1230 0 0 {name=l9027 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 560 0 0 {name=R_REF_D
L=49.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 530 0 0 {name=l9028 lab=VDDA}
C {lab_pin.sym} 1100 590 0 0 {name=l9029 lab=REF_D_SOURCE}
C {lab_pin.sym} 1080 560 0 0 {name=l9030 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 700 0 0 {name=MP_REF_D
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
C {lab_pin.sym} 1100 670 0 0 {name=l9031 lab=REF_D_SOURCE}
C {lab_pin.sym} 1060 700 0 0 {name=l9032 lab=VBP}
C {lab_pin.sym} 1100 700 0 0 {name=l9033 lab=VDDA}
C {lab_pin.sym} 1100 730 0 0 {name=l9034 lab=REF_D_DRAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 840 0 0 {name=MC_REF_D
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
C {lab_pin.sym} 1100 810 0 0 {name=l9035 lab=REF_D_DRAIN}
C {lab_pin.sym} 1060 840 0 0 {name=l9036 lab=VBC}
C {lab_pin.sym} 1100 840 0 0 {name=l9037 lab=VDDA}
C {lab_pin.sym} 1100 870 0 0 {name=l9038 lab=VBP}
T {third and fourth unit copies, same sizes as A} 840 550 0 0 0.2 0.2 {}
