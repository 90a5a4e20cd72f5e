Tavis column slice: frozen read, write, precharge restore and output latch
.include ../spice/tavis_cell.spice
.include ../spice/tavis_precharge.spice
.include ../spice/tavis_colmux.spice
.include ../spice/tavis_sa.spice
.include ../spice/tavis_slice.spice
.include ../spice/tavis_write.spice
.include ../spice/tavis_dout.spice
.option num_threads=1

* The wordline closes at the freeze, which the .control search below sets, and the mux
* mux_after later, so that the latch nodes catch up with the held bitlines.
.param freeze=6.5n
.param mux_after=0.1n

* SUPPLIES
* The output latch has its own source, so that its energy is read apart.
vsup vdd 0 {vdd}
vdout vdd_dout 0 {vdd}

* CONTROL DRIVERS
* Clock rises at 2, 12, 22 and 32 ns: read of row 0 column 0 (a 1), write of a 0 there,
* the same read again, and an idle cycle. Precharge comes back 1 ns after the clock falls,
* which leaves 4 ns of the low phase for the restore. SAE follows the mux by 0.2 ns.
vpch pch_in 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0
+ 22n 0 22.1n {vdd} 28n {vdd} 28.1n 0)
vsel sel_in 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0 {freeze+mux_after} 0 {freeze+mux_after+0.1n} {vdd}
+ 22.2n {vdd} 22.3n 0 {freeze+mux_after+20n} 0 {freeze+mux_after+20.1n} {vdd})
vwl wl_in 0 pwl(0 0 2.5n 0 2.6n {vdd} {freeze} {vdd} {freeze+0.1n} 0 12.5n 0 12.6n {vdd} 17n {vdd}
+ 17.1n 0 22.5n 0 22.6n {vdd} {freeze+20n} {vdd} {freeze+20.1n} 0)
vsae sae_in 0 pwl(0 0 {freeze+mux_after+0.2n} 0 {freeze+mux_after+0.3n} {vdd} 7n {vdd} 7.1n 0
+ {freeze+mux_after+20.2n} 0 {freeze+mux_after+20.3n} {vdd} 27n {vdd} 27.1n 0)
vwcol wcol_in 0 pwl(0 0 12.3n 0 12.4n {vdd} 17n {vdd} 17.1n 0)
vrst rst_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbpch pch_in 0 0 vdd vdd pch_drv sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vdd vdd sel_drv sky130_fd_sc_hd__buf_2
xbwl wl_in 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae_drv sky130_fd_sc_hd__buf_2
xbwcol wcol_in 0 0 vdd vdd wcol0 sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* CHARGE METERS
* Each reads the charge that one slice draws from the PCH_N, SEL_N and SAE lines.
vmpch pch_drv pch_n 0
vmsel sel_drv sel0_n 0
vmsae sae_drv sae 0

* DEVICE UNDER TEST
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice
xw0 bl0 blb0 0 wcol0 vdd 0 tavis_write
xw1 bl1 blb1 0 0 vdd 0 tavis_write
xout sn snb sae rst_n q vdd_dout 0 tavis_dout

* BITLINE LOADS
* Port A side of 8 cells a column; port B held precharged. A bitline is 30 um of wire with
* 0.15 fF/um to ground and 0.04 fF/um to each neighbouring track.
xr0c0 wl0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr1c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr2c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr3c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr4c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr5c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr6c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr7c0 0 0 bl0 blb0 vdd vdd vdd 0 tavis_cell
xr0c1 wl0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr1c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr2c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr3c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr4c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr5c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr6c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
xr7c1 0 0 bl1 blb1 vdd vdd vdd 0 tavis_cell
cbl0 bl0 0 5.7f
cblb0 blb0 0 5.7f
cbl1 bl1 0 5.7f
cblb1 blb1 0 5.7f
cpair0 bl0 blb0 1.2f
cpair1 bl1 blb1 1.2f
cwl wl0 0 22.5f

* NEXT STAGE
* A dfxtp_1 D pin and 5 fF of wire on Q.
xflop 0 q 0 0 vdd vdd qflop sky130_fd_sc_hd__dfxtp_1
cq q 0 5f

* INITIAL STATE
* Row 0 holds 1 in column 0 and 0 in column 1; Q starts high, so reset must clear it.
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0 v(xr1c0.q)=0 v(xr1c0.qb)={vdd}
.ic v(xr2c0.q)={vdd} v(xr2c0.qb)=0 v(xr3c0.q)=0 v(xr3c0.qb)={vdd}
.ic v(xr4c0.q)={vdd} v(xr4c0.qb)=0 v(xr5c0.q)=0 v(xr5c0.qb)={vdd}
.ic v(xr6c0.q)={vdd} v(xr6c0.qb)=0 v(xr7c0.q)=0 v(xr7c0.qb)={vdd}
.ic v(xr0c1.q)=0 v(xr0c1.qb)={vdd} v(xr1c1.q)={vdd} v(xr1c1.qb)=0
.ic v(xr2c1.q)=0 v(xr2c1.qb)={vdd} v(xr3c1.q)={vdd} v(xr3c1.qb)=0
.ic v(xr4c1.q)=0 v(xr4c1.qb)={vdd} v(xr5c1.q)={vdd} v(xr5c1.qb)=0
.ic v(xr6c1.q)=0 v(xr6c1.qb)={vdd} v(xr7c1.q)={vdd} v(xr7c1.qb)=0
.ic v(sn)={vdd} v(snb)={vdd} v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
.ic v(xdut.xsa.tail)=0 v(xout.qn)=0 v(xout.qi)={vdd}

.tran 5p 40n 0 20p

.control
set num_threads=1
save v(vdd) v(bl0) v(blb0) v(sn) v(snb) v(q) v(sae) v(pch_n) v(sel0_n) v(wl0) v(xout.setx) v(xout.rstx)
save i(vdout) i(vmpch) i(vmsel) i(vmsae)

* FREEZE SEARCH
* The first run keeps the wordline open. Secant steps then move the freeze until the bitline
* split of the first read stops at 250 mV, the most that the sense trigger aims to leave.
run
let split = v(bl0) - v(blb0)
meas tran t_split when split=0.25 rise=1
if t_split < 2.6e-9
  echo "error: no 250 mV split in the first read"
  quit 1
end
let x = t_split - 0.15e-9
set xa = "$&x"
let x = t_split - 0.05e-9
set xb = "$&x"
alterparam freeze = $xa
reset
run
let split = v(bl0) - v(blb0)
let at = $xa + 0.5e-9
meas tran frozen find split at=$&at
let g = frozen - 0.25
set ga = "$&g"
alterparam freeze = $xb
reset
run
let split = v(bl0) - v(blb0)
let at = $xb + 0.5e-9
meas tran frozen find split at=$&at
let g = frozen - 0.25
set gb = "$&g"
repeat 3
  let xa = $xa
  let xb = $xb
  let ga = $ga
  let gb = $gb
  if abs(gb) < 1e-3 or abs(gb - ga) < 1e-4
    break
  end
  let xn = xb - gb * (xb - xa) / (gb - ga)
  set xa = "$xb"
  set ga = "$gb"
  set xb = "$&xn"
  alterparam freeze = $xb
  reset
  run
  let split = v(bl0) - v(blb0)
  let at = $xb + 0.5e-9
  meas tran frozen find split at=$&at
  let g = frozen - 0.25
  set gb = "$&g"
end

* READS
let half = 0.5 * v(vdd)[0]
let split = v(bl0) - v(blb0)
let latch = v(sn) - v(snb)
meas tran t_sae when v(sae)=half rise=1
meas tran bitline_split_v find split at=t_sae
meas tran latch_split_v find latch at=t_sae
meas tran t_q1 when v(q)=half rise=1
meas tran t_sae3 when v(sae)=half rise=2
meas tran t_q3 when v(q)=half fall=2
let bitline_split_mv = 1000 * bitline_split_v
let latch_split_mv = 1000 * latch_split_v
let sae_to_q_rise_ns = 1e9 * (t_q1 - t_sae)
let sae_to_q_fall_ns = 1e9 * (t_q3 - t_sae3)
print bitline_split_mv latch_split_mv sae_to_q_rise_ns sae_to_q_fall_ns

* OUTPUT LATCH INPUTS
* The inverter on the winning latch node must stay low through the read, common-mode dip
* included, or both SAE-gated stacks would pull at once.
let until1 = t_sae + 1e-9
let until3 = t_sae3 + 1e-9
meas tran peak1 max v(xout.rstx) from=2n to=$&until1
meas tran peak3 max v(xout.setx) from=22n to=$&until3
let wrong_side_peak_v = peak1
if peak3 > peak1
  let wrong_side_peak_v = peak3
end
print wrong_side_peak_v

* OUTPUT CHECKS
* Q is cleared by reset, set by the first read, held through the write, cleared by the
* second read and held through the idle cycle.
meas tran q_reset find v(q) at=1.9n
meas tran q_read1 find v(q) at=11.9n
meas tran q_write find v(q) at=21.9n
meas tran q_read3 find v(q) at=31.9n
meas tran q_idle find v(q) at=39.9n
let tolerance = 0.1 * v(vdd)[0]
let q_errors = (q_reset gt tolerance) + (q_read1 lt v(vdd)[0] - tolerance) + (q_write lt v(vdd)[0] - tolerance)
let q_errors = q_errors + (q_read3 gt tolerance) + (q_idle gt tolerance)
print q_errors

* PRECHARGE RESTORE
* Time from precharge on until the low line of the read and the written line are within
* 10 mV of VDD, and both lines' split at the next clock edge.
let near = v(vdd)[0] - 0.01
meas tran t_pch1 when v(pch_n)=half fall=1
meas tran t_up1 when v(blb0)=near rise=1 from=8n
meas tran t_pch2 when v(pch_n)=half fall=2
meas tran t_up2 when v(bl0)=near rise=1 from=18n
meas tran left_read find split at=12n
meas tran left_write find split at=22n
let restore_read_ns = 1e9 * (t_up1 - t_pch1)
let restore_write_ns = 1e9 * (t_up2 - t_pch2)
let residual_read_mv = 1000 * abs(left_read)
let residual_write_mv = 1000 * abs(left_write)
print restore_read_ns restore_write_ns residual_read_mv residual_write_mv

* ENERGY
* Output latch energy per read with Q rising and falling, and the charge that one slice
* takes on each control line as it rises.
let p_dout = -i(vdout) * v(vdd)
meas tran e_read1 integ p_dout from=2n to=12n
meas tran e_write integ p_dout from=12n to=22n
meas tran e_read3 integ p_dout from=22n to=32n
meas tran e_idle integ p_dout from=32n to=40n
let dout_read_fj = 1e15 * (e_read1 + e_read3) / 2
let dout_write_fj = 1e15 * e_write
let dout_idle_fj = 1e15 * e_idle
meas tran q_pch integ i(vmpch) from=1.9n to=3n
meas tran q_sel integ i(vmsel) from=$xb to=5n
meas tran q_sae integ i(vmsae) from=$&t_sae to=6n
let pch_slice_fj = 1e15 * q_pch * v(vdd)[0]
let sel_slice_fj = 1e15 * q_sel * v(vdd)[0]
let sae_slice_fj = 1e15 * q_sae * v(vdd)[0]
print dout_read_fj dout_write_fj dout_idle_fj pch_slice_fj sel_slice_fj sae_slice_fj
.endc
.end
