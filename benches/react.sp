Tavis boosted sense amplifier against the plain latch on one SAE net
.include ../spice/tavis_slice.spice
.include ../spice/tavis_slice_plain.spice
.include ../spice/tavis_sa_plain.spice
.option num_threads=1
.param split=0.04
* The macro's least latch-node split at ss_cold, from the read bench with the drawn slices
* (83.1 mV, 2026-12-26).
.param split_least=0.083
.csparam split_least={split_least}

* SUPPLY
vsup vdd 0 {vdd}

* CONTROL SOURCES
* Two read cycles 9 ns apart with 5 ns of precharge between them, the low phase at 100 MHz, and
* the second sense is measured. A read in the macro starts from the tail that the last precharge
* left, so a lone sense from an empty tail would overstate the speed-up.
* In each cycle the mux closes 0.2 ns before SAE rises, so the latch nodes hold the frozen split.
* BL0 falls by the split and BLB0 stays at VDD.
vpch pch_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 4.2n {vdd} 4.3n 0 9.2n 0 9.3n {vdd} 13.2n {vdd} 13.3n 0)
vsel sel_in 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 2n 0 2.1n {vdd} 9.4n {vdd} 9.5n 0 11n 0 11.1n {vdd})
vsae sae_in 0 pwl(0 0 2.2n 0 2.3n {vdd} 4n {vdd} 4.1n 0 11.2n 0 11.3n {vdd} 13n {vdd} 13.1n 0)
vrst rst_in 0 {vdd}
vbl bl_src 0 pwl(0 {vdd} 0.6n {vdd} 1.2n {vdd-split} 2.5n {vdd-split} 3n {vdd} 9.6n {vdd} 10.2n {vdd-split} 11.5n {vdd-split} 12n {vdd})
vblb blb_src 0 {vdd}
xbpch pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vdd vdd sel0_n sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd saeq sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* SAE DRIVER
* Copy of the output stage of the port timer. Both slices hang on its one SAE net, so the
* boosted slice's heavier SAE pin slows the edge that both of them see.
xsdp1 saeb saeq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsdn1 saeb saeq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp2 sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdn2 sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OTHER 14 SLICES
* The rest of the port's slices on the same SAE, in precharge with their mux off.
xsl1 vdd vdd vdd vdd 0 vdd vdd sae sn_1 snb_1 vdd 0 tavis_slice
xsl2 vdd vdd vdd vdd 0 vdd vdd sae sn_2 snb_2 vdd 0 tavis_slice
xsl3 vdd vdd vdd vdd 0 vdd vdd sae sn_3 snb_3 vdd 0 tavis_slice
xsl4 vdd vdd vdd vdd 0 vdd vdd sae sn_4 snb_4 vdd 0 tavis_slice
xsl5 vdd vdd vdd vdd 0 vdd vdd sae sn_5 snb_5 vdd 0 tavis_slice
xsl6 vdd vdd vdd vdd 0 vdd vdd sae sn_6 snb_6 vdd 0 tavis_slice
xsl7 vdd vdd vdd vdd 0 vdd vdd sae sn_7 snb_7 vdd 0 tavis_slice
xsl8 vdd vdd vdd vdd 0 vdd vdd sae sn_8 snb_8 vdd 0 tavis_slice
xsl9 vdd vdd vdd vdd 0 vdd vdd sae sn_9 snb_9 vdd 0 tavis_slice
xsl10 vdd vdd vdd vdd 0 vdd vdd sae sn_10 snb_10 vdd 0 tavis_slice
xsl11 vdd vdd vdd vdd 0 vdd vdd sae sn_11 snb_11 vdd 0 tavis_slice
xsl12 vdd vdd vdd vdd 0 vdd vdd sae sn_12 snb_12 vdd 0 tavis_slice
xsl13 vdd vdd vdd vdd 0 vdd vdd sae sn_13 snb_13 vdd 0 tavis_slice
xsl14 vdd vdd vdd vdd 0 vdd vdd sae sn_14 snb_14 vdd 0 tavis_slice

* OTHER 14 OUTPUT LATCHES
xof 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14  $ their SAE feet, as gate load only

* BOOSTED SLICE
rbl bl_src bl0 2k
rblb blb_src blb0 2k
cbl0 bl0 0 10f
cblb0 blb0 0 10f
cbl1 bl1 0 10f
cblb1 blb1 0 10f
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice
xout sn snb sae rst_n q vdd 0 tavis_dout
xlp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq q 0 5f
cqb qb 0 1f

* PLAIN SLICE
rblp bl_src bl0p 2k
rblbp blb_src blb0p 2k
cbl0p bl0p 0 10f
cblb0p blb0p 0 10f
cbl1p bl1p 0 10f
cblb1p blb1p 0 10f
xref bl0p blb0p bl1p blb1p pch_n sel0_n vdd sae snp snbp vdd 0 tavis_slice_plain
xoutp snp snbp sae rst_n qp vdd 0 tavis_dout
xlpp qbp qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnp qbp qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cqp qp 0 5f
cqbp qbp 0 1f

.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xdut.xsa.tail)=0 v(xout.qn)={vdd} v(xout.qi)=0
.ic v(snp)={vdd} v(snbp)={vdd} v(bl0p)={vdd} v(blb0p)={vdd} v(bl1p)={vdd} v(blb1p)={vdd} v(xref.xsa.tail)=0 v(xoutp.qn)={vdd} v(xoutp.qi)=0
.tran 5p 13n 0 5p

.control
set num_threads=1
let least = split_least
set least = "$&least"

* TWO PASSES
* The stretch row's 40 mV split first, then the macro's least latch-node split.
foreach split 0.04 $least
  alterparam split = $split
  reset
  save v(vdd) v(sae) v(sn) v(snb) v(snp) v(snbp) v(q) v(qp) v(xdut.xsa.tail) v(xref.xsa.tail) v(xdut.xsa.boost)
  run

  let last = length(time) - 1
  let vdd_value = v(vdd)[last]
  let half = 0.5 * vdd_value
  if time[last] < 12.99e-9
    echo "react: transient stopped early at split $split"
    quit 1
  end

  * RESOLVED BOTH THE SAME WAY
  * BL0 is the low line, so by the end of the second sense SN must be low and SNB above half
  * supply in both slices.
  if v(sn)[last] > 0.1 * vdd_value or v(snb)[last] < half
    echo "react: boosted latch did not resolve SN low at split $split"
    quit 1
  end
  if v(snp)[last] > 0.1 * vdd_value or v(snbp)[last] < half
    echo "react: plain latch did not resolve SN low at split $split"
    quit 1
  end

  * REACTION TIMES
  * Second sense, from SAE at half supply to a latch-node split of half supply, each taken at
  * the first sample above half supply after 9 ns and interpolated back to the one before it.
  let index = vector(length(time))
  let later = time gt 9n
  let sae_edge = v(sae)
  let split_boost = v(snb) - v(sn)
  let split_plain = v(snbp) - v(snp)
  foreach wave sae_edge split_boost split_plain
    let y = $wave
    let above = (y gt half) * later
    let first = vecmin(index + 2 * length(time) * (1 - above))
    if first < 1 or first > last
      echo "react: $wave does not cross half supply in the second sense at split $split"
      quit 1
    end
    let before = first - 1
    let at_$wave = time[before] + (half - y[before]) * (time[first] - time[before]) / (y[first] - y[before])
  end

  * TAILS AND LATCH NODES AS SAE STARTS
  let above = (v(sae) gt 0.1 * vdd_value) * later
  let start = vecmin(index + 2 * length(time) * (1 - above))
  let tail_boost = v(xdut.xsa.tail)
  let tail_plain = v(xref.xsa.tail)
  let tail_pre_boost = tail_boost[start - 1]
  let tail_pre_plain = tail_plain[start - 1]
  let latch_boost = 1e3 * split_boost[start - 1]
  let latch_plain = 1e3 * split_plain[start - 1]
  let window = later * (time lt 13n)
  let tail_low = vecmin(tail_boost + 9 * (1 - window))

  * PLATE PULSE
  * Fall and rise of the plate through half supply after SAE. It must be back up before SAE
  * falls, while the tail switch still holds the tail.
  let plate = v(xdut.xsa.boost)
  let low = (plate lt half) * (time gt at_sae_edge) * (time lt 13n)
  let fall = vecmin(index + 2 * length(time) * (1 - low))
  let rise = vecmax(index * low)
  if fall > last or rise < 1
    echo "react: plate does not fall in the second sense at split $split"
    quit 1
  end
  if plate[last] < 0.9 * vdd_value
    echo "react: plate not restored before SAE falls at split $split"
    quit 1
  end
  let plate_fall = 1e12 * (time[fall] - at_sae_edge)
  let plate_rise = 1e12 * (time[rise + 1] - at_sae_edge)

  * Q HELD THROUGH THE SECOND SENSE
  * Both reads give the same bit, so Q must not move while the plate is restored.
  let q_move = vecmax(abs(v(q) - v(q)[last]) * window)
  let q_move_plain = vecmax(abs(v(qp) - v(qp)[last]) * window)

  let react_boost = 1e12 * (at_split_boost - at_sae_edge)
  let react_plain = 1e12 * (at_split_plain - at_sae_edge)
  let speedup = 100 * (1 - react_boost / react_plain)
  echo "react: split $split V, boosted $&react_boost ps, plain $&react_plain ps, latch split at SAE $&latch_boost / $&latch_plain mV, tail before SAE $&tail_pre_boost / $&tail_pre_plain V, boosted tail down to $&tail_low V, plate low from $&plate_fall to $&plate_rise ps after SAE, Q moved $&q_move / $&q_move_plain V"
  if $split eq 0.04
    echo "react_boost_ps = $&react_boost"
    echo "react_plain_ps = $&react_plain"
    echo "speedup_pct = $&speedup"
    echo "tail_pre_boost_v = $&tail_pre_boost"
    echo "tail_pre_plain_v = $&tail_pre_plain"
    echo "tail_low_boost_v = $&tail_low"
    echo "q_move_v = $&q_move"
    echo "plate_fall_ps = $&plate_fall"
    echo "plate_rise_ps = $&plate_rise"
  else
    echo "react_boost_least_ps = $&react_boost"
    echo "react_plain_least_ps = $&react_plain"
    echo "speedup_least_pct = $&speedup"
  end
  destroy all
end
.endc
.end
