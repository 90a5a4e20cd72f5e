.subckt tavis_sa SN SNB SAE PCH_N VDD VSS

* LATCH
XMN1A SN SNB tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair finger, 2 um2 a side sets the offset sigma near 5 mV
XMN1B SN SNB tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second finger of the SN side for the common centroid
XMN2A SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair finger, SNB side
XMN2B SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second finger of the SNB side
XMP1 SN SNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the high node, long enough to keep its mismatch small
XMP2 SNB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP1

* TAIL AND BOOST
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pulls the tail from VDD - Vt to ground before the boost edge arrives
XC1 tail boost sky130_fd_pr__cap_mim_m3_1 w=1 l=1  $ minimum MIM, 2.65 fF against about 17 fF of tail
XI1P c1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small first stage keeps the SAE load light
XI1N c1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XI1P
XI2P c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rise of c2 sets the falling boost edge
XI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XI2P
XI3P boost c2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the plate while SAE is low
XI3N boost c2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the falling plate edge that pushes the tail negative

* LATCH-NODE PRECHARGE
XMPC1 SN PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores a 30 fF node from 0 V well inside the low phase
XMPC2 SNB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XMPC1
XMEQ SN PCH_N SNB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equaliser, minimum width
.ends tavis_sa
