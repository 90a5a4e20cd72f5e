.subckt tavis_dout SN SNB SAE RST_N Q VDD VSS

* LATCH-NODE INVERTERS
XSP setx SNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum; on the winning latch node its output stays under 65 mV through the common-mode dip
XSN setx SNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XRP rstx SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XSP
XRN rstx SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XSN

* SAE-GATED PULL-DOWNS
* Both data devices share one SAE foot, so each bit puts a single gate on SAE.
XGE foot SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the bit's only SAE gate
XGS qn setx foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets Q; it never fights the holding latch
XGR qi rstx foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears Q, as XGS

* HOLDING LATCH
* Each side's pull-up opens while its pull-down stack is on, so the latch flips without a
* fight. qn is a NAND of qi and RST_N, so reset lifts qn and clears Q.
XKP1 kp qi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum with XKP2, so the falling Q is not held back by the series pull-up
XKP2 qn setx kp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ opens while the set stack pulls qn
XKP3 qn RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset
XKN1 qn qi kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XKN2 kn RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the hold path during reset
XLP1 lp qn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XLP2 qi rstx lp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens while the clear stack pulls qi
XLN qi qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* OUTPUT DRIVER
XOP Q qn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a dfxtp_1 D pin and 5 fF of wire in about 0.1 ns at ss_cold, with small drains on Q
XON Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the pull-up for equal edges
.ends tavis_dout
