Tavis sense amplifier tail dip over two sense cycles
.option num_threads=1
.param vdd=1.8

* SUPPLY
vsup vdd 0 {vdd}

* CONTROL DRIVERS
vpch pch_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 5.1n {vdd} 5.2n 0 10.1n 0 10.2n {vdd} 15.1n {vdd} 15.2n 0)
vsel sel_in 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 2.2n 0 2.3n {vdd} 10.3n {vdd} 10.4n 0 12.2n 0 12.3n {vdd})
vsae sae_in 0 pwl(0 0 2.2n 0 2.3n {vdd} 5n {vdd} 5.1n 0 12.2n 0 12.3n {vdd} 15n {vdd} 15.1n 0)
vrst rst_in 0 {vdd}
xbpch pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vdd vdd sel0_n sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* BITLINE SPLIT
* Each cycle pulls one bitline 250 mV below VDD in 0.6 ns through 2 kOhm, as a cell read does.
vbl bl_src 0 pwl(0 {vdd} 1.5n {vdd} 2.1n {vdd-0.25} 5.1n {vdd-0.25} 5.2n {vdd})
vblb blb_src 0 pwl(0 {vdd} 11.5n {vdd} 12.1n {vdd-0.25} 15.1n {vdd-0.25} 15.2n {vdd})
rbl bl_src bl0 2k
rblb blb_src blb0 2k

* DEVICE UNDER TEST
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice
cbl0 bl0 0 10f
cblb0 blb0 0 10f
cbl1 bl1 0 10f
cblb1 blb1 0 10f

* NEXT STAGE
xout sn snb sae rst_n q vdd 0 tavis_dout
xlp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq q 0 5f
cqb qb 0 1f

.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xdut.xsa.tail)=0 v(xout.qn)={vdd} v(xout.qi)=0
.tran 5p 20n

.control
set num_threads=1
save v(xdut.xsa.tail) v(sn) v(snb) v(q) v(sae)
run
let low = vecmin(v(xdut.xsa.tail))
if length(v(sae)) < 100
  echo "tail: transient too short"
  quit 1
end
echo "tail_min_v = $&low"
.endc
.end
