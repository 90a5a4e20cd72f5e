Tavis drawn slice latch-node capacitance, SN against SNB
.include ../spice/tavis_slice.spice
.option num_threads=1

* Two copies of the slice at the start of a sense: precharge, mux and tail switch off, both
* latch nodes at VDD. One copy takes a 1 A AC current into SN with SNB held at AC ground,
* the other the same into SNB, so each node's total capacitance (wiring and devices) is
* Im(1/V)/(2 pi f). The 1 Gohm resistors only set the floating nodes' DC level.
vsup vdd 0 {vdd}
vpch pch_n 0 {vdd}
vsel sel_n 0 {vdd}
vsae sae 0 0

xsn bl vdd bl vdd pch_n sel_n sel_n sae sn_a snb_a vdd 0 tavis_slice
rsn sn_a vdd 1g
isn vdd sn_a dc 0 ac 1
vsnb snb_a vdd 0

xsnb bl vdd bl vdd pch_n sel_n sel_n sae sn_b snb_b vdd 0 tavis_slice
rsnb snb_b vdd 1g
isnb vdd snb_b dc 0 ac 1
vsnx sn_b vdd 0

vbl bl vdd 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_sn = 1e15 * imag(1 / v(sn_a)) / (2 * pi * frequency)
let c_snb = 1e15 * imag(1 / v(snb_b)) / (2 * pi * frequency)
let mismatch = 100 * (c_sn - c_snb) / c_snb
echo "sn_cap_ff = $&c_sn"
echo "snb_cap_ff = $&c_snb"
echo "cap_mismatch_pct = $&mismatch"
.endc
.end
