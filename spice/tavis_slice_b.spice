.subckt tavis_slice_b BL0 BLB0 BL1 BLB1 PCH_N SEL0_N SEL1_N SAE SN SNB VDD VSS
xpre0 BL0 BLB0 PCH_N VDD tavis_precharge
xpre1 BL1 BLB1 PCH_N VDD tavis_precharge
xmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N SN SNB VDD tavis_colmux
xsa SN SNB SAE PCH_N VDD VSS tavis_sa
.ends tavis_slice_b
