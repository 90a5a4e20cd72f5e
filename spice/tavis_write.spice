.subckt tavis_write BL BLB D WCOL VDD VSS

* DATA INVERTER
XPINV DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a balanced edge
XNINV DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, data settles long before WCOL

* BL PULL-DOWN, D LOW
XNBLC BL WCOL MBL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; column switch on the bitline side, so the lower node is already at ground when WCOL rises
XNBLD MBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series stack takes 10 fF below 0.1 V in about 0.1 ns at sf_cold, a wide margin on 0.5 ns

* BLB PULL-DOWN, D HIGH
XNBBC BLB WCOL MBB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; column switch on the bitline side, so the lower node is already at ground when WCOL rises
XNBBD MBB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series stack takes 10 fF below 0.1 V in about 0.1 ns at sf_cold, a wide margin on 0.5 ns

.ends tavis_write
