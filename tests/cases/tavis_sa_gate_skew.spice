* Case: the design sense amplifier with a known skew on its SN-side input gates, for the
* offset-search test. Apart from the skew source it must equal spice/tavis_sa.spice, which
* tests/test_offset_search.py checks.
.subckt tavis_sa SN SNB SAE PCH_N VDD VSS

* LATCH
* Both SN-side input fingers see SNB raised by gate_skew, which the deck sets.
vskew gate_sn SNB {gate_skew}
XMN1A SN gate_sn tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair finger, 1 um2 a side for an offset sigma near 6 mV and a small latch node
XMN1B SN gate_sn tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger of the SN side for the common centroid
XMN2A SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair finger, SNB side
XMN2B SNB SN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger of the SNB side
XMP1 SN SNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, long enough to match; it acts only once the split is large, so it adds little offset and less latch-node load
XMP2 SNB SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMP1

* TAIL AND BOOST
* The plate crosses half supply about 75 ps after SAE at ss_cold, 1.62 V, as the tail reaches
* ground. An earlier edge mostly speeds the common-mode fall.
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ small, for a light SAE and so that the boost charge comes from the latch nodes rather than through the switch
XC1 tail boost sky130_fd_pr__cap_mim_m3_1 w=3 l=2  $ about 13.5 fF, 16 fF at high capacitance, 30 % faster at ss_cold; total sense energy hardly grows with it
XI1P c1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI1N c1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, three minimum stages put the plate edge near the moment the tail settles
XI2P c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI3P boost c2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restores the plate well before precharge lifts the tail
XI3N boost c2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a slow plate edge boosts as well as a sharp one and dips the tail less

* LATCH-NODE PRECHARGE
XMPC1 SN PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a 12 fF node needs no more
XMPC2 SNB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMPC1
XMEQ SN PCH_N SNB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equaliser, minimum width
.ends tavis_sa
