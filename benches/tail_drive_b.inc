* Drive of the port B slice tail testbench: supply, control drivers, the SAE driver and SAE load. The
* deck that includes this names its slice xdut and loads its bitlines and latch nodes.
.option num_threads=1

* SUPPLY
vsup vdd 0 {vdd}

* CONTROL DRIVERS
* Two read cycles of 10 ns start at 1 ns and 11 ns, row 0 first and row 1 second. The mux and
* wordline inputs fall 0.3 ns after the wordline input rises, and SAE rises 0.2 ns after that on
* the frozen split, in the order that the timer gives.
vpch pch_in 0 pwl(0 0 1n 0 1.1n {vdd} 6.3n {vdd} 6.4n 0 11n 0 11.1n {vdd} 16.3n {vdd} 16.4n 0)
vsel sel_in 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 1.7n 0 1.8n {vdd} 11.3n {vdd} 11.4n 0 11.7n 0 11.8n {vdd})
vwl0 wl0_in 0 pwl(0 0 1.4n 0 1.5n {vdd} 1.7n {vdd} 1.8n 0)
vwl1 wl1_in 0 pwl(0 0 11.4n 0 11.5n {vdd} 11.7n {vdd} 11.8n 0)
vsae sae_in 0 pwl(0 0 1.9n 0 2n {vdd} 6n {vdd} 6.1n 0 11.9n 0 12n {vdd} 16n {vdd} 16.1n 0)
xbpch pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vdd vdd sel0_n sky130_fd_sc_hd__buf_2
xbwl0 wl0_in 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbwl1 wl1_in 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd saeq sky130_fd_sc_hd__buf_2

* SAE DRIVER
* Copy of the output stage of the port timer, so that the edge at the slice matches the macro.
xsdp1 saeb saeq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsdn1 saeb saeq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp2 sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdn2 sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OTHER 15 SLICES
* The rest of the port's slices, as drawn, on the same SAE, so that SAE carries their gates and
* wiring. They sit in precharge with their mux off, which keeps their latches out of the way.
xsl1 vdd vdd vdd vdd 0 vdd vdd sae sn_1 snb_1 vdd 0 tavis_slice_b
xsl2 vdd vdd vdd vdd 0 vdd vdd sae sn_2 snb_2 vdd 0 tavis_slice_b
xsl3 vdd vdd vdd vdd 0 vdd vdd sae sn_3 snb_3 vdd 0 tavis_slice_b
xsl4 vdd vdd vdd vdd 0 vdd vdd sae sn_4 snb_4 vdd 0 tavis_slice_b
xsl5 vdd vdd vdd vdd 0 vdd vdd sae sn_5 snb_5 vdd 0 tavis_slice_b
xsl6 vdd vdd vdd vdd 0 vdd vdd sae sn_6 snb_6 vdd 0 tavis_slice_b
xsl7 vdd vdd vdd vdd 0 vdd vdd sae sn_7 snb_7 vdd 0 tavis_slice_b
xsl8 vdd vdd vdd vdd 0 vdd vdd sae sn_8 snb_8 vdd 0 tavis_slice_b
xsl9 vdd vdd vdd vdd 0 vdd vdd sae sn_9 snb_9 vdd 0 tavis_slice_b
xsl10 vdd vdd vdd vdd 0 vdd vdd sae sn_10 snb_10 vdd 0 tavis_slice_b
xsl11 vdd vdd vdd vdd 0 vdd vdd sae sn_11 snb_11 vdd 0 tavis_slice_b
xsl12 vdd vdd vdd vdd 0 vdd vdd sae sn_12 snb_12 vdd 0 tavis_slice_b
xsl13 vdd vdd vdd vdd 0 vdd vdd sae sn_13 snb_13 vdd 0 tavis_slice_b
xsl14 vdd vdd vdd vdd 0 vdd vdd sae sn_14 snb_14 vdd 0 tavis_slice_b
xsl15 vdd vdd vdd vdd 0 vdd vdd sae sn_15 snb_15 vdd 0 tavis_slice_b

* OTHER 15 OUTPUT LATCHES
xof 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15  $ their SAE feet, as gate load only
