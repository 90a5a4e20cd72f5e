.subckt tavis_slice_b_x2 BL0_0 BLB0_0 BL1_0 BLB1_0 BL0_1 BLB0_1 BL1_1 BLB1_1 PCH_N SEL0_N SEL1_N SAE SN_0 SNB_0 SN_1 SNB_1 VDD VSS
x0 BL0_0 BLB0_0 BL1_0 BLB1_0 PCH_N SEL0_N SEL1_N SAE SN_0 SNB_0 VDD VSS tavis_slice_b
x1 BL0_1 BLB0_1 BL1_1 BLB1_1 PCH_N SEL0_N SEL1_N SAE SN_1 SNB_1 VDD VSS tavis_slice_b
.ends tavis_slice_b_x2
