Tavis boosted sense amplifier against the plain latch, reaction and energy over two senses
.include ../spice/tavis_slice.spice
.include ../spice/tavis_slice_plain.spice
.option num_threads=1
.param split=0.04

* SUPPLY
* Each slice takes its VDD pin and its SAE pin through a zero-volt meter, so that the energy of
* the amplifier is what the slice draws and what its SAE gates take from the driver.
vsup vdd 0 {vdd}
vmeter_boost vdd vdd_boost 0
vmeter_plain vdd vdd_plain 0
vsae_boost sae sae_pin 0
vsae_plain saep sae_pinp 0

* CONTROL SOURCES
* Two read cycles 9 ns apart, precharge released at 0.25 and 9.25 ns. Each cycle follows the react
* bench: the mux closes 0.2 ns before SAE, so the latch nodes hold the frozen split. BL0 falls by
* the split and BLB0 stays at VDD. The bitlines return to VDD with the mux off, so the precharge
* that follows restores only the latch nodes, the tail and the plate. Precharge lasts 5 ns, the
* low phase at 100 MHz, because the tail keeps charging through the input pair all that time.
vpch pch_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 4.2n {vdd} 4.3n 0 9.2n 0 9.3n {vdd} 13.2n {vdd} 13.3n 0 18.2n 0 18.3n {vdd})
vsel sel_in 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 2n 0 2.1n {vdd} 9.4n {vdd} 9.5n 0 11n 0 11.1n {vdd})
vsae sae_in 0 pwl(0 0 2.2n 0 2.3n {vdd} 4n {vdd} 4.1n 0 11.2n 0 11.3n {vdd} 13n {vdd} 13.1n 0)
vrst rst_in 0 {vdd}
vbl bl_src 0 pwl(0 {vdd} 0.6n {vdd} 1.2n {vdd-split} 2.5n {vdd-split} 3n {vdd} 9.6n {vdd} 10.2n {vdd-split} 11.5n {vdd-split} 12n {vdd})
vblb blb_src 0 {vdd}

* BOOSTED SLICE
xbpch pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vdd vdd sel0_n sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
rbl bl_src bl0 2k
rblb blb_src blb0 2k
cbl0 bl0 0 10f
cblb0 blb0 0 10f
cbl1 bl1 0 10f
cblb1 blb1 0 10f
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae_pin sn snb vdd_boost 0 tavis_slice
xout sn snb sae rst_n q vdd 0 tavis_dout
xlp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln qb q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cq q 0 5f
cqb qb 0 1f

* PLAIN SLICE
xbpchp pch_in 0 0 vdd vdd pch_np sky130_fd_sc_hd__buf_2
xbselp sel_in 0 0 vdd vdd sel0_np sky130_fd_sc_hd__buf_2
xbsaep sae_in 0 0 vdd vdd saep sky130_fd_sc_hd__buf_2
xbrstp rst_in 0 0 vdd vdd rst_np sky130_fd_sc_hd__buf_2
rblp bl_src bl0p 2k
rblbp blb_src blb0p 2k
cbl0p bl0p 0 10f
cblb0p blb0p 0 10f
cbl1p bl1p 0 10f
cblb1p blb1p 0 10f
xref bl0p blb0p bl1p blb1p pch_np sel0_np vdd sae_pinp snp snbp vdd_plain 0 tavis_slice_plain
xoutp snp snbp saep rst_np qp vdd 0 tavis_dout
xlpp qbp qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnp qbp qp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cqp qp 0 5f
cqbp qbp 0 1f

.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xdut.xsa.tail)=0 v(xout.qn)={vdd} v(xout.qi)=0
.ic v(snp)={vdd} v(snbp)={vdd} v(bl0p)={vdd} v(blb0p)={vdd} v(bl1p)={vdd} v(blb1p)={vdd} v(xref.xsa.tail)=0 v(xoutp.qn)={vdd} v(xoutp.qi)=0
.tran 5p 18.5n 0 5p

.control
set num_threads=1
set filetype=binary
save v(vdd) v(sae) v(sn) v(snb) v(saep) v(snp) v(snbp) v(xdut.xsa.tail) v(xdut.xsa.boost) v(xref.xsa.tail)
save i(vmeter_boost) i(vmeter_plain) i(vsae_boost) i(vsae_plain)
run
write compare.raw

let last = length(time) - 1
let vdd_value = v(vdd)[last]
let half = 0.5 * vdd_value
if time[last] < 18.49e-9
  echo "compare: transient stopped early"
  quit 1
end

* RESOLVED THE SAME WAY
* BL0 is the low line in both cycles, so SN must be low and SNB above half supply before SAE
* falls. At ss_cold the small PMOS pair takes longer than the cycle to lift SNB to VDD after the
* common-mode fall.
let resolved = (time gt 3.8n) * (time lt 3.95n) + (time gt 12.8n) * (time lt 12.95n)
let wrong_boost = vecmax(resolved * (v(sn) gt 0.1 * vdd_value)) + vecmax(resolved * (v(snb) lt half))
let wrong_plain = vecmax(resolved * (v(snp) gt 0.1 * vdd_value)) + vecmax(resolved * (v(snbp) lt half))
if wrong_boost > 0
  echo "compare: boosted latch did not resolve SN low in both senses"
  quit 1
end
if wrong_plain > 0
  echo "compare: plain latch did not resolve SN low in both senses"
  quit 1
end

* REACTION TIMES
* From SAE at half supply to a latch-node split of half supply, as in the react bench, for each
* sense. The first sense starts from a tail set empty at time zero. The
* second starts from the tail that the first cycle and its precharge left, as a read of the
* macro does. The split and the tail are also taken where SAE crosses a tenth of the supply,
* as the latch starts.
let index = vector(length(time))
let sae_boost = v(sae)
let sae_plain = v(saep)
let split_boost = v(snb) - v(sn)
let split_plain = v(snbp) - v(snp)
let tail_boost = v(xdut.xsa.tail)
let tail_plain = v(xref.xsa.tail)
foreach sense 1 2
  let from = 9n * ($sense - 1)
  let to = from + 9n
  foreach wave sae_boost sae_plain split_boost split_plain
    let y = $wave
    let above = (y gt half) * (time gt from) * (time lt to)
    let first = vecmin(index + 2 * length(time) * (1 - above))
    if first < 1 or first > last
      echo "compare: $wave does not cross half supply in sense $sense"
      quit 1
    end
    let before = first - 1
    let at_$wave = time[before] + (half - y[before]) * (time[first] - time[before]) / (y[first] - y[before])
  end
  foreach side boost plain
    let y = sae_$side
    let above = (y gt 0.1 * vdd_value) * (time gt from) * (time lt to)
    let first = vecmin(index + 2 * length(time) * (1 - above))
    let split = split_$side
    let tail = tail_$side
    let latch_$side = 1e3 * split[first]
    let start_$side = tail[first]
  end
  foreach side boost plain
    let tail = tail_$side
    let at = at_sae_$side
    let low = (tail lt 0.1) * (time gt at) * (time lt to)
    let first = vecmin(index + 2 * length(time) * (1 - low))
    let before = first - 1
    let crossed = time[before] + (0.1 - tail[before]) * (time[first] - time[before]) / (tail[first] - tail[before])
    let settle_$side = 1e12 * (crossed - at)
  end

  * The one-shot restores the plate while SAE is still high, so the plate edge is its first
  * fall through half supply after SAE.
  let plate = v(xdut.xsa.boost)
  let low = (plate lt half) * (time gt at_sae_boost) * (time lt from + 3.9n)
  let first = vecmin(index + 2 * length(time) * (1 - low))
  if first < 1 or first > last
    echo "compare: plate does not fall in sense $sense"
    quit 1
  end
  let before = first - 1
  let plate_at = time[before] + (half - plate[before]) * (time[first] - time[before]) / (plate[first] - plate[before])
  let plate_edge = 1e12 * (plate_at - at_sae_boost)

  let react_boost = 1e12 * (at_split_boost - at_sae_boost)
  let react_plain = 1e12 * (at_split_plain - at_sae_plain)
  let low_boost = vecmin(tail_boost + 9 * ((time lt at_sae_boost) + (time gt to)))
  echo "react_boost_{$sense}_ps = $&react_boost"
  echo "react_plain_{$sense}_ps = $&react_plain"
  echo "latch_split_boost_{$sense}_mv = $&latch_boost"
  echo "latch_split_plain_{$sense}_mv = $&latch_plain"
  echo "tail_start_boost_{$sense}_v = $&start_boost"
  echo "tail_start_plain_{$sense}_v = $&start_plain"
  echo "tail_min_boost_{$sense}_v = $&low_boost"
  echo "tail_settle_boost_{$sense}_ps = $&settle_boost"
  echo "tail_settle_plain_{$sense}_ps = $&settle_plain"
  echo "plate_edge_{$sense}_ps = $&plate_edge"
end

* ENERGY OF THE SECOND SENSE
* From precharge release to the next release, so that the latch nodes, tail and plate end where
* they started. SAE counts only the charge that the driver puts into the pin.
let window = (time ge 9.25n) * (time lt 18.25n)
let supply_boost = 1e15 * vdd_value * integ(i(vmeter_boost) * window)
let supply_plain = 1e15 * vdd_value * integ(i(vmeter_plain) * window)
let sae_in_boost = i(vsae_boost) * window * (i(vsae_boost) gt 0)
let sae_in_plain = i(vsae_plain) * window * (i(vsae_plain) gt 0)
let gate_boost = 1e15 * vdd_value * integ(sae_in_boost)
let gate_plain = 1e15 * vdd_value * integ(sae_in_plain)
let supply_boost_fj = supply_boost[last]
let supply_plain_fj = supply_plain[last]
let sae_boost_fj = gate_boost[last]
let sae_plain_fj = gate_plain[last]
echo "supply_boost_fj = $&supply_boost_fj"
echo "supply_plain_fj = $&supply_plain_fj"
echo "sae_boost_fj = $&sae_boost_fj"
echo "sae_plain_fj = $&sae_plain_fj"
.endc
.end
