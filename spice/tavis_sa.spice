.subckt tavis_sa SN SNB SAE PCH_N VDD VSS

* LATCH
XMN1A SN SNB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ input pair finger, 1.5 um2 a side: at 1 um2 the floating-bitline offset bench gave 8.36 mV over the 40 seeds of the sign-off run
XMN1B SN SNB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ second finger of the SN side for the common centroid
XMN2A SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ input pair finger, SNB side
XMN2B SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ second finger of the SNB side
XMP1 SN SNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: with the 1 um input pair, offset sigma 8.01 mV over 200 seeds at tt, schematic, against 8.28 for 1/0.3 and 8.41 for 0.42/0.3
XMP2 SNB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP1

* TAIL AND BOOST
* One-shot plate drive: the plate falls once c2 rises and is restored when dl falls, while SAE is
* still high, so it never rises inside precharge onto the floating tail. The chain is sized for
* the least added energy that keeps 10 % at 80 mV, the boost still adds 87 fJ a sense at tt.
* The chain figures below are from the schematic sweeps of doc/tail_sweep.rst, run with the
* earlier 1 um input pair.
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3 um: 2 um dips the tail to -0.153 V at ss 1.98 V, 4 um gives 13.2 against 15.2 % at 80 mV
XC1 tail boost sky130_fd_pr__cap_mim_m3_1 w=3 l=2  $ 16.2 fF at high capacitance; with a half-width chain 3 x 1.5 um gives 10.7 against 12.0 % at 80 mV for 6 fJ less
XI1P c1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a light SAE
XI1N c1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 0.6 um: plate edge 151 ps after SAE at ss_cold, 10.4 % at 80 mV for 87 fJ added a sense at tt
XI2P c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 1.2 um, scaled with XI1N; the chain at 1.5 um gives 12.0 % for 100 fJ added, at 1 um 9.1 % for 79 fJ
XI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, c2 falls only after SAE
XD1P d1 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum length: plate low from 151 to 441 ps after SAE at ss_cold, past the 240 ps reaction at 40 mV; 0.3 um cost 20 fJ more a sense
XD1N d1 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XD2P dl d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XD2N dl d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XI3PA boost c2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ holds the plate while the tail falls
XI3PB boost dl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: at 0.42 um the drawn plate took 1.1 ns to climb back and stood at 1.45 V when SAE fell 1.8 ns after rising at ss_cold
XI3NA boost c2 n3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ series pull-down, scaled with XI2P; at 3 um with XI2P 3 um and a 0.3 um delay branch, 15.2 % for 169 fJ added
XI3NB n3 dl VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as XI3NA

* LATCH-NODE PRECHARGE
XMPC1 SN PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a 17 fF node needs no more
XMPC2 SNB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMPC1
XMEQ SN PCH_N SNB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equaliser, minimum width
.ends tavis_sa
