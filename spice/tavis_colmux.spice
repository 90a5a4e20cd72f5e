.subckt tavis_colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N SN SNB VDD
XMT0 BL0 SEL0_N SN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 um: 218 of 250 mV reach the latch node at ss_cold; 2 um adds 11 mV for a third more SEL_N load
XMC0 BLB0 SEL0_N SNB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as XMT0
XMT1 BL1 SEL1_N SN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as XMT0
XMC1 BLB1 SEL1_N SNB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as XMT0
.ends tavis_colmux
