.subckt tavis_precharge BL BLB PCH_N VDD
XMPL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 fF from 0 V to within 10 mV in 0.4 ns at ss_cold
XMPR BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMPL
XMEQ BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ equalise only, half the precharge width keeps the bitline load down
.ends tavis_precharge
