.subckt tavis_colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N SN SNB VDD
* BL0 loses the charge of a bitline_skew split, drawn with the timing and the charge per volt of
* the offset bench's own split pulse. A series source no longer serves here, because the floating
* pair shares its step between line and latch node.
iskew BL0 0 pwl(0 0 5.6n 0 5.7n {bitline_skew*charge_per_volt/0.5n} 6.1n {bitline_skew*charge_per_volt/0.5n} 6.2n 0)
XMT0 BL0 SEL0_N SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC0 BLB0 SEL0_N SNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 BL1 SEL1_N SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 BLB1 SEL1_N SNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tavis_colmux
