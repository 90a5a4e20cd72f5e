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
XMP1 SN SNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the high node, long enough to keep its mismatch small
XMP2 SNB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMP1

* TAIL AND BOOST
* The plate edge is timed for a latch split of 0.3 to 0.5 V at ss_cold. An earlier edge
* mostly speeds the common-mode fall and is restored by the tail switch before regeneration.
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ empties the tail from VDD - Vt in about 60 ps of the SAE edge at ss_cold
XC1 tail boost sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 53 fF, a dip near -0.2 V at tt against the restoring tail switch
XI1P c1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ starts the plate's rise once SAE falls
XI1N c1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ low trip point, so c1 falls early on the SAE edge
XI2P c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the 11.5 um gate of the last stage
XI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ rise path only
XI3P boost c2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ restores the plate before precharge lifts the tail
XI3N boost c2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ falling plate edge of about 50 ps into the capacitor

* LATCH-NODE PRECHARGE
XMPC1 SN PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a 12 fF node needs no more
XMPC2 SNB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMPC1
XMEQ SN PCH_N SNB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equaliser, minimum width
.ends tavis_sa
