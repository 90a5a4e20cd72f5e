Tavis sense amplifier tail dip over two sense cycles
.include ../spice/tavis_slice.spice
.include tail_drive.inc

* OUTPUT LATCH RESET
vrst rst_in 0 {vdd}
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice

* BITLINE LOADS
* Each column carries the port A side of 8 cells and a write driver held off. A bitline is
* 30 um of wire with 0.15 fF/um to ground, 0.04 fF/um to its complement and 0.04 fF/um
* to the track on its other side, which is quiet and is taken as ground.
xr0c0 wl0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr1c0 wl1 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr2c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr3c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr4c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr5c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr6c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr7c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr0c1 wl0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr1c1 wl1 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr2c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr3c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr4c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr5c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr6c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr7c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xw0 bl0 blb0 0 0 vdd 0 tavis_write
xw1 bl1 blb1 0 0 vdd 0 tavis_write
cbl0 bl0 0 5.7f
cblb0 blb0 0 5.7f
cbl1 bl1 0 5.7f
cblb1 blb1 0 5.7f
cpair0 bl0 blb0 1.2f
cpair1 bl1 blb1 1.2f

* WORDLINE WIRE
cwl0 wl0 0 22.5f
cwl1 wl1 0 22.5f

* NEXT STAGE
xout sn snb sae rst_n q vdd 0 tavis_dout
xlp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq q 0 5f

* INITIAL STATE
* Row 0 holds 0 in column 0 and row 1 holds 1, so the two cycles resolve opposite ways.
* Q starts high, so the first cycle has to pull it low.
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr1c0.q)={vdd} v(xr1c0.qb)=0
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr3c0.q)={vdd} v(xr3c0.qb)=0
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr5c0.q)={vdd} v(xr5c0.qb)=0
.ic v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr7c0.q)={vdd} v(xr7c0.qb)=0
.ic v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd}
.ic v(xr2c1.q)={vdd} v(xr2c1.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)={vdd}
.ic v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd}
.ic v(xr6c1.q)={vdd} v(xr6c1.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)={vdd}
.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
.ic v(xout.qn)=0 v(xout.qi)={vdd}

.tran 5p 18n 0 5p

.control
set num_threads=1
save v(xdut.xsa.tail) v(xdut.xsa.boost) v(sn) v(snb) v(bl0) v(blb0) v(q) v(sae)
run

* SENSE CHECKS
* Each cycle must leave the latch and Q resolved its own way before the clock falls.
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
let held = (time gt 9.5n) * (time lt 10.9n)
let settled = (time gt 17.5n) * (time lt 17.9n)
if vecmax(v(q) * held) > vlow or vecmin(v(q) * settled + 9 * (1 - settled)) < vhigh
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
