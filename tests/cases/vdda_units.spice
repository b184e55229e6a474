* flat extraction of two units and a dummy
.subckt pair VDDA VSS VBP
X10 VDDA VDDA VDDA sky130_fd_pr__res_high_po_0p35 l=59.03
X11 net_1 VDDA VDDA sky130_fd_pr__res_high_po_0p35 l=59.03
X12 VDDA net_2 VDDA sky130_fd_pr__res_high_po_0p35 l=59.03
X13 net_3 VBP net_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6
.ends
