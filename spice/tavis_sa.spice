.subckt tavis_sa SN SNB SAE PCH_N VDD VSS

* LATCH
XMN1A SN SNB tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair finger, 1 um2 a side for an offset sigma near 7 mV
XMN1B SN SNB tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger of the SN side for the common centroid
XMN2A SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair finger, SNB side
XMN2B SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger of the SNB side
XMP1 SN SNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15 for regeneration; offset sigma 7.32 mV over 40 seeds and 8.01 mV over 200 at tt, schematic, floating bitlines
XMP2 SNB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP1

* TAIL AND BOOST
* One-shot plate drive: the plate falls once c2 rises and is restored when dl falls, while SAE is
* still high, so it never rises inside precharge onto the floating tail.
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3 um: 2 um dips the tail to -0.153 V at ss 1.98 V, 4 um gives 13.2 against 15.2 % at 80 mV
XC1 tail boost sky130_fd_pr__cap_mim_m3_1 w=3 l=2  $ 16.2 fF at high capacitance: 17.3 % at 40 mV and 15.2 % at 80 mV at ss_cold, 0.94 %/fF; 3 x 3 um adds 2.5 points at 80 mV for 21 fJ more
XI1P c1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a light SAE
XI1N c1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast c1 fall; the target chain's minimum stages put the plate edge 243 ps after SAE at ss_cold against 131 ps
XI2P c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fast c2 rise into the plate stage
XI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, c2 falls only after SAE
XD1P d1 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.3 um keeps the plate low from 131 to 631 ps after SAE at ss_cold, past the 232 ps reaction at 40 mV
XD1N d1 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XD2P dl d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XD2N dl d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XI3PA boost c2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ holds the plate while the tail falls
XI3PB boost dl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: the plate is back above 90 % of VDD before SAE falls at ss_cold; 0.42 um left it low
XI3NA boost c2 n3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pull-down; at 6 um the tail reaches -0.178 V (ff, -40 C, 1.98 V, MIM high) for 68 fJ more and no gain at 80 mV
XI3NB n3 dl VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XI3NA

* LATCH-NODE PRECHARGE
XMPC1 SN PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a 12 fF node needs no more
XMPC2 SNB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMPC1
XMEQ SN PCH_N SNB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equaliser, minimum width
.ends tavis_sa
