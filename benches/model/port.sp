Tavis model block: port timer, replica path and row driver, one read
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tavis_port.spice
.include @ROOT@/build/tavis_ctrl.spice
.option klu

* One port of the macro reads word 0 (row 0, even columns) on the first clock edge after reset.
* Its wordline carries the 32 cells of row 0 and the wire of a row, the other wordlines their
* wire only, so the timer, the row driver and SAE see the loads that they have in the macro.
* Column 0 is complete, and its latch-node split at SAE gives the lag through the mux, whose
* select is still on its way down when the wordline opens and back up by the freeze.

* SUPPLY
vsup vdd 0 {vdd}

* INPUTS
v_rst rst_src 0 pwl(0 0 0.95n 0 1.05n {vdd})
v_clk clk_src 0 pwl(0 0 2.95n 0 3.05n {vdd})
v_en en_src 0 {vdd}
x_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
x_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
x_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* PORT UNDER TEST
xport vdd 0 clk en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 rst_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8
+ bl9 bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17 bl18 bl19 bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27
+ bl28 bl29 bl30 bl31 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13
+ blb14 blb15 blb16 blb17 blb18 blb19 blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27 blb28
+ blb29 blb30 blb31 tavis_port_a

* ROW 0
xc0 wl0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc1 wl0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xc2 wl0 0 bl2 blb2 vdd vdd vdd 0 tavis_cell
xc3 wl0 0 bl3 blb3 vdd vdd vdd 0 tavis_cell
xc4 wl0 0 bl4 blb4 vdd vdd vdd 0 tavis_cell
xc5 wl0 0 bl5 blb5 vdd vdd vdd 0 tavis_cell
xc6 wl0 0 bl6 blb6 vdd vdd vdd 0 tavis_cell
xc7 wl0 0 bl7 blb7 vdd vdd vdd 0 tavis_cell
xc8 wl0 0 bl8 blb8 vdd vdd vdd 0 tavis_cell
xc9 wl0 0 bl9 blb9 vdd vdd vdd 0 tavis_cell
xc10 wl0 0 bl10 blb10 vdd vdd vdd 0 tavis_cell
xc11 wl0 0 bl11 blb11 vdd vdd vdd 0 tavis_cell
xc12 wl0 0 bl12 blb12 vdd vdd vdd 0 tavis_cell
xc13 wl0 0 bl13 blb13 vdd vdd vdd 0 tavis_cell
xc14 wl0 0 bl14 blb14 vdd vdd vdd 0 tavis_cell
xc15 wl0 0 bl15 blb15 vdd vdd vdd 0 tavis_cell
xc16 wl0 0 bl16 blb16 vdd vdd vdd 0 tavis_cell
xc17 wl0 0 bl17 blb17 vdd vdd vdd 0 tavis_cell
xc18 wl0 0 bl18 blb18 vdd vdd vdd 0 tavis_cell
xc19 wl0 0 bl19 blb19 vdd vdd vdd 0 tavis_cell
xc20 wl0 0 bl20 blb20 vdd vdd vdd 0 tavis_cell
xc21 wl0 0 bl21 blb21 vdd vdd vdd 0 tavis_cell
xc22 wl0 0 bl22 blb22 vdd vdd vdd 0 tavis_cell
xc23 wl0 0 bl23 blb23 vdd vdd vdd 0 tavis_cell
xc24 wl0 0 bl24 blb24 vdd vdd vdd 0 tavis_cell
xc25 wl0 0 bl25 blb25 vdd vdd vdd 0 tavis_cell
xc26 wl0 0 bl26 blb26 vdd vdd vdd 0 tavis_cell
xc27 wl0 0 bl27 blb27 vdd vdd vdd 0 tavis_cell
xc28 wl0 0 bl28 blb28 vdd vdd vdd 0 tavis_cell
xc29 wl0 0 bl29 blb29 vdd vdd vdd 0 tavis_cell
xc30 wl0 0 bl30 blb30 vdd vdd vdd 0 tavis_cell
xc31 wl0 0 bl31 blb31 vdd vdd vdd 0 tavis_cell
cwl0 wl0 0 34.5f

* REST OF COLUMN 0
* Bit 0 is read from column 0, so its bitlines carry all 8 cells.
xc1c0 wl1 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc2c0 wl2 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc3c0 wl3 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc4c0 wl4 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc5c0 wl5 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc6c0 wl6 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xc7c0 wl7 0 bl0 blb0 vdd vdd vdd 0 tavis_cell

* OTHER WORDLINES
cwl1 wl1 0 34.5f
cwl2 wl2 0 34.5f
cwl3 wl3 0 34.5f
cwl4 wl4 0 34.5f
cwl5 wl5 0 34.5f
cwl6 wl6 0 34.5f
cwl7 wl7 0 34.5f

* BITLINES
* 30 um of wire each, 0.15 fF/um to ground and 0.04 fF/um to each neighbour. Column 0 is as
* the array's edge column: BL0 has no track on its outer side, and BLB0 has VSS on its other.
cbl0 bl0 0 4.5f
cblb0 blb0 0 5.7f
cpair0 bl0 blb0 1.2f
cbl1 bl1 0 5.7f
cblb1 blb1 0 5.7f
cpair1 bl1 blb1 1.2f
cbl2 bl2 0 5.7f
cblb2 blb2 0 5.7f
cpair2 bl2 blb2 1.2f
cbl3 bl3 0 5.7f
cblb3 blb3 0 5.7f
cpair3 bl3 blb3 1.2f
cbl4 bl4 0 5.7f
cblb4 blb4 0 5.7f
cpair4 bl4 blb4 1.2f
cbl5 bl5 0 5.7f
cblb5 blb5 0 5.7f
cpair5 bl5 blb5 1.2f
cbl6 bl6 0 5.7f
cblb6 blb6 0 5.7f
cpair6 bl6 blb6 1.2f
cbl7 bl7 0 5.7f
cblb7 blb7 0 5.7f
cpair7 bl7 blb7 1.2f
cbl8 bl8 0 5.7f
cblb8 blb8 0 5.7f
cpair8 bl8 blb8 1.2f
cbl9 bl9 0 5.7f
cblb9 blb9 0 5.7f
cpair9 bl9 blb9 1.2f
cbl10 bl10 0 5.7f
cblb10 blb10 0 5.7f
cpair10 bl10 blb10 1.2f
cbl11 bl11 0 5.7f
cblb11 blb11 0 5.7f
cpair11 bl11 blb11 1.2f
cbl12 bl12 0 5.7f
cblb12 blb12 0 5.7f
cpair12 bl12 blb12 1.2f
cbl13 bl13 0 5.7f
cblb13 blb13 0 5.7f
cpair13 bl13 blb13 1.2f
cbl14 bl14 0 5.7f
cblb14 blb14 0 5.7f
cpair14 bl14 blb14 1.2f
cbl15 bl15 0 5.7f
cblb15 blb15 0 5.7f
cpair15 bl15 blb15 1.2f
cbl16 bl16 0 5.7f
cblb16 blb16 0 5.7f
cpair16 bl16 blb16 1.2f
cbl17 bl17 0 5.7f
cblb17 blb17 0 5.7f
cpair17 bl17 blb17 1.2f
cbl18 bl18 0 5.7f
cblb18 blb18 0 5.7f
cpair18 bl18 blb18 1.2f
cbl19 bl19 0 5.7f
cblb19 blb19 0 5.7f
cpair19 bl19 blb19 1.2f
cbl20 bl20 0 5.7f
cblb20 blb20 0 5.7f
cpair20 bl20 blb20 1.2f
cbl21 bl21 0 5.7f
cblb21 blb21 0 5.7f
cpair21 bl21 blb21 1.2f
cbl22 bl22 0 5.7f
cblb22 blb22 0 5.7f
cpair22 bl22 blb22 1.2f
cbl23 bl23 0 5.7f
cblb23 blb23 0 5.7f
cpair23 bl23 blb23 1.2f
cbl24 bl24 0 5.7f
cblb24 blb24 0 5.7f
cpair24 bl24 blb24 1.2f
cbl25 bl25 0 5.7f
cblb25 blb25 0 5.7f
cpair25 bl25 blb25 1.2f
cbl26 bl26 0 5.7f
cblb26 blb26 0 5.7f
cpair26 bl26 blb26 1.2f
cbl27 bl27 0 5.7f
cblb27 blb27 0 5.7f
cpair27 bl27 blb27 1.2f
cbl28 bl28 0 5.7f
cblb28 blb28 0 5.7f
cpair28 bl28 blb28 1.2f
cbl29 bl29 0 5.7f
cblb29 blb29 0 5.7f
cpair29 bl29 blb29 1.2f
cbl30 bl30 0 5.7f
cblb30 blb30 0 5.7f
cpair30 bl30 blb30 1.2f
cbl31 bl31 0 5.7f
cblb31 blb31 0 5.7f
cpair31 bl31 blb31 1.2f

* Q LOADS
.subckt tavis_qload IN VDD VSS
XMN out IN VSS VSS sky130_fd_pr__nfet_01v8 w=@QLOAD_W@ l=0.15 ad=@QLOAD_AD@ as=@QLOAD_AD@ pd=@QLOAD_PD@ ps=@QLOAD_PD@ ; with the PMOS, a dfxtp_1 D pin
XMP out IN VDD VDD sky130_fd_pr__pfet_01v8 w=@QLOAD_W@ l=0.15 ad=@QLOAD_AD@ as=@QLOAD_AD@ pd=@QLOAD_PD@ ps=@QLOAD_PD@ ; same width as the NMOS
CWIRE IN VSS 5f ; estimated Q wire
.ends tavis_qload
xload0 q0 vdd 0 tavis_qload
xload1 q1 vdd 0 tavis_qload
xload2 q2 vdd 0 tavis_qload
xload3 q3 vdd 0 tavis_qload
xload4 q4 vdd 0 tavis_qload
xload5 q5 vdd 0 tavis_qload
xload6 q6 vdd 0 tavis_qload
xload7 q7 vdd 0 tavis_qload
xload8 q8 vdd 0 tavis_qload
xload9 q9 vdd 0 tavis_qload
xload10 q10 vdd 0 tavis_qload
xload11 q11 vdd 0 tavis_qload
xload12 q12 vdd 0 tavis_qload
xload13 q13 vdd 0 tavis_qload
xload14 q14 vdd 0 tavis_qload
xload15 q15 vdd 0 tavis_qload

* INITIAL STATE
* Precharged lines and latch nodes, so that the first edge can read at once.
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.ic v(bl16)={vdd} v(blb16)={vdd} v(bl17)={vdd} v(blb17)={vdd} v(bl18)={vdd} v(blb18)={vdd} v(bl19)={vdd} v(blb19)={vdd}
.ic v(bl20)={vdd} v(blb20)={vdd} v(bl21)={vdd} v(blb21)={vdd} v(bl22)={vdd} v(blb22)={vdd} v(bl23)={vdd} v(blb23)={vdd}
.ic v(bl24)={vdd} v(blb24)={vdd} v(bl25)={vdd} v(blb25)={vdd} v(bl26)={vdd} v(blb26)={vdd} v(bl27)={vdd} v(blb27)={vdd}
.ic v(bl28)={vdd} v(blb28)={vdd} v(bl29)={vdd} v(blb29)={vdd} v(bl30)={vdd} v(blb30)={vdd} v(bl31)={vdd} v(blb31)={vdd}
.ic v(xport.sn0)={vdd} v(xport.snb0)={vdd}
.ic v(xport.sn1)={vdd} v(xport.snb1)={vdd}
.ic v(xport.sn2)={vdd} v(xport.snb2)={vdd}
.ic v(xport.sn3)={vdd} v(xport.snb3)={vdd}
.ic v(xport.sn4)={vdd} v(xport.snb4)={vdd}
.ic v(xport.sn5)={vdd} v(xport.snb5)={vdd}
.ic v(xport.sn6)={vdd} v(xport.snb6)={vdd}
.ic v(xport.sn7)={vdd} v(xport.snb7)={vdd}
.ic v(xport.sn8)={vdd} v(xport.snb8)={vdd}
.ic v(xport.sn9)={vdd} v(xport.snb9)={vdd}
.ic v(xport.sn10)={vdd} v(xport.snb10)={vdd}
.ic v(xport.sn11)={vdd} v(xport.snb11)={vdd}
.ic v(xport.sn12)={vdd} v(xport.snb12)={vdd}
.ic v(xport.sn13)={vdd} v(xport.snb13)={vdd}
.ic v(xport.sn14)={vdd} v(xport.snb14)={vdd}
.ic v(xport.sn15)={vdd} v(xport.snb15)={vdd}
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc16.q)={vdd} v(xc16.qb)=0
.ic v(xc17.q)={vdd} v(xc17.qb)=0
.ic v(xc18.q)={vdd} v(xc18.qb)=0
.ic v(xc19.q)={vdd} v(xc19.qb)=0
.ic v(xc20.q)={vdd} v(xc20.qb)=0
.ic v(xc21.q)={vdd} v(xc21.qb)=0
.ic v(xc22.q)={vdd} v(xc22.qb)=0
.ic v(xc23.q)={vdd} v(xc23.qb)=0
.ic v(xc24.q)={vdd} v(xc24.qb)=0
.ic v(xc25.q)={vdd} v(xc25.qb)=0
.ic v(xc26.q)={vdd} v(xc26.qb)=0
.ic v(xc27.q)={vdd} v(xc27.qb)=0
.ic v(xc28.q)={vdd} v(xc28.qb)=0
.ic v(xc29.q)={vdd} v(xc29.qb)=0
.ic v(xc30.q)={vdd} v(xc30.qb)=0
.ic v(xc31.q)={vdd} v(xc31.qb)=0
.ic v(xc1c0.q)=0 v(xc1c0.qb)={vdd}
.ic v(xc2c0.q)=0 v(xc2c0.qb)={vdd}
.ic v(xc3c0.q)=0 v(xc3c0.qb)={vdd}
.ic v(xc4c0.q)=0 v(xc4c0.qb)={vdd}
.ic v(xc5c0.q)=0 v(xc5c0.qb)={vdd}
.ic v(xc6c0.q)=0 v(xc6c0.qb)={vdd}
.ic v(xc7c0.q)=0 v(xc7c0.qb)={vdd}

.tran 50p 6.5n uic

.control
set num_threads=1
save v(vdd) v(clk) v(xport.clki) v(xport.wlen) v(wl0) v(xport.wloff_n) v(xport.sel0_n) v(xport.sae) v(q0) v(bl0) v(blb0) v(xport.sn0) v(xport.snb0)
run
write port.raw
.endc
.end
