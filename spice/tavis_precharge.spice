.subckt tavis_precharge BL BLB PCH_N VDD
XMPL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; without an equaliser a written bitline is back within 1.02 ns at sf_cold
XMPR BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMPL
.ends tavis_precharge
