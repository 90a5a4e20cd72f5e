.subckt tavis_colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N SN SNB VDD
XMT0 BL0 SEL0_N SN VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.8 kOhm at ss_cold with the source at VDD, 1 kOhm at a 250 mV drop
XMC0 BLB0 SEL0_N SNB VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMT0
XMT1 BL1 SEL1_N SN VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMT0
XMC1 BLB1 SEL1_N SNB VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMT0
.ends tavis_colmux
