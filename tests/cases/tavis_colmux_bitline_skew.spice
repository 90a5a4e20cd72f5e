.subckt tavis_colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N SN SNB VDD
* The pass device of BL0 sees its bitline raised by bitline_skew, which the deck sets.
vskew skewed_bl0 BL0 {bitline_skew}
XMT0 skewed_bl0 SEL0_N SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC0 BLB0 SEL0_N SNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 BL1 SEL1_N SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 BLB1 SEL1_N SNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tavis_colmux
