.subckt tavis_precharge BL BLB PCH_N VDD
XMPL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restores a written bitline in about 1 ns at ss_cold
XMPR BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMPL
XMEQ BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equalise only, minimum
.ends tavis_precharge
