.subckt tavis_cell WLA WLB BLA BLAB BLB BLBB VDD VSS

* STORAGE PAIR
XPUQ q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, loses to one access on a write
XPUQB qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, loses to one access on a write
XPDQ q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three access widths, holds q low against both ports
XPDQB qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three access widths, holds qb low against both ports

* PORT A ACCESS
XAQ BLA WLA q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, weak against the pull-down
XAQB BLAB WLA qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, weak against the pull-down

* PORT B ACCESS
XBQ BLB WLB q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, weak against the pull-down
XBQB BLBB WLB qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, weak against the pull-down

.ends tavis_cell
