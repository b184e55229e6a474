* IDAC8 top level as its Verilog-A current model

.subckt idac8 VDDA VDDD VSS IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N
+ unit_current=5u reference_current=5u reference_voltage=0.7 characterised_output=0.6
+ conductance_unary=0 conductance_b0=0 conductance_b1=0 conductance_b2=0 conductance_b3=0 code_threshold=0.9
+ offset_u0=0 offset_u1=0 offset_u2=0 offset_u3=0 offset_u4=0 offset_u5=0 offset_u6=0 offset_u7=0 offset_u8=0 offset_u9=0
+ offset_u10=0 offset_u11=0 offset_u12=0 offset_u13=0 offset_u14=0 offset_b0=0 offset_b1=0 offset_b2=0 offset_b3=0
N1 VDDA VDDD VSS IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N idac8_va
+ offset_u0={offset_u0} offset_u1={offset_u1} offset_u2={offset_u2} offset_u3={offset_u3} offset_u4={offset_u4} offset_u5={offset_u5} offset_u6={offset_u6} offset_u7={offset_u7} offset_u8={offset_u8} offset_u9={offset_u9}
+ offset_u10={offset_u10} offset_u11={offset_u11} offset_u12={offset_u12} offset_u13={offset_u13} offset_u14={offset_u14} offset_b0={offset_b0} offset_b1={offset_b1} offset_b2={offset_b2} offset_b3={offset_b3}
.model idac8_va idac8_model
+ unit_current={unit_current} reference_current={reference_current} reference_voltage={reference_voltage} characterised_output={characterised_output}
+ conductance_unary={conductance_unary} conductance_b0={conductance_b0} conductance_b1={conductance_b1} conductance_b2={conductance_b2} conductance_b3={conductance_b3} code_threshold={code_threshold}
.ends idac8
