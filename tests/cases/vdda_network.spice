* resistance extraction of a two-unit array
.subckt pair VDDA VSS
R1 VDDA VDDA.n1 1.0
R2 VDDA.n1 VDDA.t1 2.0
R3 VDDA.n1 VDDA.t2 0.5
R4 a_10_20.t0 a_10_20.n0 5.0
X1 a_10_20.t0 VDDA.t1 VDDA.t5 sky130_fd_pr__res_high_po_0p35 l=59.03
X2 VDDA.t2 a_30_20.t0 VDDA.t5 sky130_fd_pr__res_high_po_0p35 l=59.03
X3 VDDA.t3 VDDA.t4 VDDA.t5 sky130_fd_pr__res_high_po_0p35 l=59.03
X4 a_10_20.n0 VBP.t0 a_10_20.t1 VDDA.t5 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6
.ends
