.subckt tavis_colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N SN SNB VDD
XMT0 BL0 SEL0_N SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um as drawn; the latch nodes take the held bitlines' charge after the freeze, so width adds little split
XMC0 BLB0 SEL0_N SNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMT0
XMT1 BL1 SEL1_N SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMT0
XMC1 BLB1 SEL1_N SNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMT0
.ends tavis_colmux
