Tavis drawn port B slice tail dip over two sense cycles, with its next stages as bench loads
.include ../spice/tavis_slice_b.spice
.include tail_drive_b.inc

* OUTPUT LATCH
xoutsae 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ this slice's output latch SAE foot

* DEVICE UNDER TEST
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice_b

* BITLINE LOADS
* Each bitline carries the port A access device of 8 cells and a write driver held off. The
* cells are drawn here from kit devices as their read path only: rows 0 and 1 have an access
* device (0.42/0.18 um, as in the cell) on each line, into a node that a pull-down (1.26 um)
* holds at 0 or a pull-up (0.42 um) holds at VDD, as the stored data sets; rows 2 to 7 are
* access devices with the wordline low, into alternating 0 and 1.
.subckt cell_read WL BL BLB Q QB VDD VSS
xaq BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaqb BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cell_read
.subckt held_zero N VDD VSS
xpd N VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpu N VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends held_zero
.subckt held_one N VDD VSS
xpd N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpu N VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends held_one

* Column 0: row 0 holds 0, row 1 holds 1. Column 1 the opposite.
xr0c0 wl0 bl0 blb0 z00 o00 vdd 0 cell_read
xz00 z00 vdd 0 held_zero
xo00 o00 vdd 0 held_one
xr1c0 wl1 bl0 blb0 o10 z10 vdd 0 cell_read
xz10 z10 vdd 0 held_zero
xo10 o10 vdd 0 held_one
xr0c1 wl0 bl1 blb1 o01 z01 vdd 0 cell_read
xz01 z01 vdd 0 held_zero
xo01 o01 vdd 0 held_one
xr1c1 wl1 bl1 blb1 z11 o11 vdd 0 cell_read
xz11 z11 vdd 0 held_zero
xo11 o11 vdd 0 held_one
xr2c0 0 bl0 blb0 0 vdd vdd 0 cell_read
xr3c0 0 bl0 blb0 vdd 0 vdd 0 cell_read
xr4c0 0 bl0 blb0 0 vdd vdd 0 cell_read
xr5c0 0 bl0 blb0 vdd 0 vdd 0 cell_read
xr6c0 0 bl0 blb0 0 vdd vdd 0 cell_read
xr7c0 0 bl0 blb0 vdd 0 vdd 0 cell_read
xr2c1 0 bl1 blb1 vdd 0 vdd 0 cell_read
xr3c1 0 bl1 blb1 0 vdd vdd 0 cell_read
xr4c1 0 bl1 blb1 vdd 0 vdd 0 cell_read
xr5c1 0 bl1 blb1 0 vdd vdd 0 cell_read
xr6c1 0 bl1 blb1 vdd 0 vdd 0 cell_read
xr7c1 0 bl1 blb1 0 vdd vdd 0 cell_read

* Write drivers held off: the column switch (1 um) of each bitline, gate low.
xw0 bl0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw0b blb0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1 bl1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1b blb1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bitline wire: 30 um at 0.15 fF/um to ground and 0.04 fF/um to the quiet track beside it,
* and 0.04 fF/um between the lines of a pair.
cbl0 bl0 0 5.7f
cblb0 blb0 0 5.7f
cbl1 bl1 0 5.7f
cblb1 blb1 0 5.7f
cpair0 bl0 blb0 1.2f
cpair1 bl1 blb1 1.2f

* WORDLINE WIRE
* 150 um at 0.15 fF/um, as in the schematic tail bench.
cwl0 wl0 0 22.5f
cwl1 wl1 0 22.5f

* LATCH-NODE LOAD
* The output latch's minimum input inverters, each into its SAE-gated pull-down (0.42 um) and
* the holding latch's series pull-up (0.84 um on setx, 0.42 um on rstx), and 5 um of wire at
* 0.15 fF/um down to the latch.
xrp rstx sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn rstx sn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp setx snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn setx snb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg 0 rstx 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear pull-down gate
xrgp vdd rstx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series pull-up gate on the qi side
xsg 0 setx 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set pull-down gate
xsgp vdd setx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-up gate on the qn side
csn sn 0 0.75f
csnb snb 0 0.75f

* INITIAL STATE
.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}

.tran 5p 18n 0 5p

.control
set num_threads=1
save v(xdut.xsa.tail) v(sn) v(snb) v(bl0) v(blb0) v(sae)
run

* SENSE CHECKS
* Each cycle must leave the latch resolved its own way before the clock falls.
let vhigh = 0.9 * @vsup[dc]
let vlow = 0.1 * @vsup[dc]
let first = (time gt 5.5n) * (time lt 5.9n)
let second = (time gt 15.5n) * (time lt 15.9n)
let wrong = 0
if vecmax(v(sn) * first) > vlow or vecmin(v(snb) * first + 9 * (1 - first)) < vhigh
  let wrong = 1
end
if vecmin(v(sn) * second + 9 * (1 - second)) < vhigh or vecmax(v(snb) * second) > vlow
  let wrong = 1
end

* SPLIT AT SENSE ENABLE
let fired = (v(sae) gt 0.5 * @vsup[dc])
let edge_first = vecmin(time + (1 - fired * (time lt 10n)))
let edge_second = vecmin(time + (1 - fired * (time gt 10n)))
let split_first = 1000 * vecmax((v(blb0) - v(bl0)) * (time eq edge_first))
let split_second = 1000 * vecmax((v(bl0) - v(blb0)) * (time eq edge_second))
let latch_first = 1000 * vecmax((v(snb) - v(sn)) * (time eq edge_first))
let latch_second = 1000 * vecmax((v(sn) - v(snb)) * (time eq edge_second))
echo "tail: bitline split at sense enable $&split_first mV and $&split_second mV"
echo "tail: latch-node split at sense enable $&latch_first mV and $&latch_second mV"
if wrong > 0
  echo "tail: a sense cycle resolved the wrong way or did not finish"
  quit 1
end

let low = vecmin(v(xdut.xsa.tail))
echo "tail_min_v = $&low"
.endc
.end
