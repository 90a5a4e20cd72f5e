* Offset search of a column slice: drivers, loads, next stage and the bisection. The deck
* that includes this names the slice as xdut, with the ports of tavis_slice.
.option num_threads=1
.param split=0

* SUPPLY
vsup vdd 0 {vdd}

* CONTROL DRIVERS
* The sense follows 5 ns of precharge, the low phase at 100 MHz, from a tail that the last read
* left empty, so the tail has charged through the input pair as in the macro. The mux opens
* for the split and closes 0.2 ns before SAE rises, so the latch decides on its
* own nodes with the split frozen, as in a read through the timer. Only the slice's own
* precharge drives the bitlines.
vpch pch_in 0 pwl(0 0 5.2n 0 5.3n {vdd})
vsel sel_in 0 pwl(0 {vdd} 5.4n {vdd} 5.5n 0 7n 0 7.1n {vdd})
vsae sae_in 0 pwl(0 0 7.2n 0 7.3n {vdd})
xbpch pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vdd vdd sel0_n sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* BITLINE SPLIT
* The bitlines float from precharge release on, as in a read, so the PCH_N, SEL_N and SAE edges
* couple into each line of the pair as they do in the macro. A cell-like current pulse then
* draws the charge of the split from the lower line: split is the nominal v(bl0) - v(blb0),
* taken on 20 fF of line and latch node, and the split that the pulse really leaves is measured.
.param charge_per_volt=20f
ibl bl0 0 pwl(0 0 5.6n 0 5.7n {(abs(split)-split)/2*charge_per_volt/0.5n} 6.1n {(abs(split)-split)/2*charge_per_volt/0.5n} 6.2n 0)
iblb blb0 0 pwl(0 0 5.6n 0 5.7n {(abs(split)+split)/2*charge_per_volt/0.5n} 6.1n {(abs(split)+split)/2*charge_per_volt/0.5n} 6.2n 0)

* BITLINE LOADS
cbl0 bl0 0 10f
cblb0 blb0 0 10f
cbl1 bl1 0 10f
cblb1 blb1 0 10f

* NEXT STAGE
* The output latch's input stage as bench loads, as in the slice's tail bench: its minimum
* inverters on the latch nodes, each into its SAE-gated pull-down (0.42 um) and the holding
* latch's series pull-up (0.84 um on setx, 0.42 um on rstx), its SAE foot, and 5 um of wire at
* 0.15 fF/um down to the latch.
xrp rstx sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn rstx sn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp setx snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn setx snb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg 0 rstx 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgp vdd rstx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg 0 setx 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgp vdd setx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutsae 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
csn sn 0 0.75f
csnb snb 0 0.75f

.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(xdut.xsa.tail)=0
.tran 5p 9.3n

.control
set num_threads=1
save v(vdd) v(sn) v(snb) v(bl0) v(blb0)

* BRACKET
* The offset is the split at which the latch flips: below it SN falls, above it SNB falls.
* Both ends must resolve fully and in opposite directions, or no figure is printed.
set low = -0.05
set high = 0.05
set ends = ( $low $high )
foreach end $ends
  alterparam split = $end
  reset
  run
  let last = length(time) - 1
  if time[last] < 9.29e-9
    echo "offset: transient stopped early at split $end"
    quit 1
  end
  meas tran line_true find v(bl0) at=6.95n
  meas tran line_complement find v(blb0) at=6.95n
  let pair = line_true - line_complement
  let decision = v(sn)[last] - v(snb)[last]
  if abs(decision) < 0.5 * v(vdd)[last]
    echo "offset: latch unresolved at split $end"
    quit 1
  end
  if $end < 0
    if decision > 0
      echo "offset: search not bracketed, SNB falls at split $end"
      quit 1
    end
    set pair_low = "$&pair"
  else
    if decision < 0
      echo "offset: search not bracketed, SN falls at split $end"
      quit 1
    end
    set pair_high = "$&pair"
  end
  destroy all
end

* PULSE GAIN
* The split that the pulse makes on the floating pair is linear in its charge, so the two
* bracket ends give the pulse's share of the split before SAE. The coupling of the control
* edges and the tail's pull on the pair stay out of it, so they count as offset.
let gain = ($pair_high - $pair_low) / ($high - $low)
set gain = "$&gain"

* BISECTION
* Nine halvings leave a 0.2 mV interval.
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam split = $middle
  reset
  run
  let last = length(time) - 1
  if time[last] < 9.29e-9
    echo "offset: transient stopped early at split $middle"
    quit 1
  end
  let decision = v(sn)[last] - v(snb)[last]
  if decision < 0
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end

let nominal = 500 * ($low + $high)
let offset = $gain * nominal
echo "offset: nominal split $&nominal mV, pulse gain $&gain, split made by the pulse $&offset mV"
echo "offset_mv = $&offset"
.endc
