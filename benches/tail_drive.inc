* Drive of a slice tail testbench: supply, control drivers, the SAE driver and SAE load. The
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

* SAE LOAD OF THE OTHER 15 SLICES
* Each stands for one slice's SAE gates (tail switch, chain input and output latch gates),
* with its sources and drains on the rails. The wire spans 16 slices of 9.2 um at 0.15 fF/um.
.subckt sae_gates SAE VDD VSS
xn VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ tail switch 1.68, chain input 0.42, output latch foot 0.42 um
xp VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ chain input pull-up
.ends sae_gates
xsl1 sae vdd 0 sae_gates
xsl2 sae vdd 0 sae_gates
xsl3 sae vdd 0 sae_gates
xsl4 sae vdd 0 sae_gates
xsl5 sae vdd 0 sae_gates
xsl6 sae vdd 0 sae_gates
xsl7 sae vdd 0 sae_gates
xsl8 sae vdd 0 sae_gates
xsl9 sae vdd 0 sae_gates
xsl10 sae vdd 0 sae_gates
xsl11 sae vdd 0 sae_gates
xsl12 sae vdd 0 sae_gates
xsl13 sae vdd 0 sae_gates
xsl14 sae vdd 0 sae_gates
xsl15 sae vdd 0 sae_gates
csae sae 0 22f
