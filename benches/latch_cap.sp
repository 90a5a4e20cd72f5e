Tavis drawn slice latch-node capacitance and coupling, SN against SNB
.include ../spice/tavis_slice.spice
.option num_threads=1

* Copies of the slice at the start of a sense: precharge, mux and tail switch off, every line
* at its precharged level. Two copies give each latch node's total capacitance: a 1 A AC
* current into one node with the other held at AC ground, C = Im(1/V)/(2 pi f). The others
* each drive one aggressor with 1 V AC and hold the latch nodes and the bitlines at AC ground
* through 0 V sources, C = Im(I)/(2 pi f). The 1 Gohm resistors only set the floating nodes'
* DC level.
vsup vdd 0 {vdd}
vpch pch_n 0 {vdd}
vsel sel_n 0 {vdd}
vsae sae 0 0
vbl bl vdd 0

* TOTAL CAPACITANCE
xsn bl vdd bl vdd pch_n sel_n sel_n sae sn_a snb_a vdd 0 tavis_slice
rsn sn_a vdd 1g
isn vdd sn_a dc 0 ac 1
vsnb snb_a vdd 0

xsnb bl vdd bl vdd pch_n sel_n sel_n sae sn_b snb_b vdd 0 tavis_slice
rsnb snb_b vdd 1g
isnb vdd snb_b dc 0 ac 1
vsnx sn_b vdd 0

* COUPLING

xpch_n bl0_pch_n blb0_pch_n bl1_pch_n blb1_pch_n pch_n_pch_n sel0_n_pch_n sel1_n_pch_n sae_pch_n sn_pch_n snb_pch_n vdd 0 tavis_slice
vh_bl0_pch_n bl0_pch_n vdd 0
vh_blb0_pch_n blb0_pch_n vdd 0
vh_bl1_pch_n bl1_pch_n vdd 0
vh_blb1_pch_n blb1_pch_n vdd 0
va_pch_n pch_n_pch_n vdd 0 ac 1
vq_sel0_n_pch_n sel0_n_pch_n vdd 0
vq_sel1_n_pch_n sel1_n_pch_n vdd 0
vq_sae_pch_n sae_pch_n 0 0
vh_sn_pch_n sn_pch_n vdd 0
vh_snb_pch_n snb_pch_n vdd 0

xsae bl0_sae blb0_sae bl1_sae blb1_sae pch_n_sae sel0_n_sae sel1_n_sae sae_sae sn_sae snb_sae vdd 0 tavis_slice
vh_bl0_sae bl0_sae vdd 0
vh_blb0_sae blb0_sae vdd 0
vh_bl1_sae bl1_sae vdd 0
vh_blb1_sae blb1_sae vdd 0
vq_pch_n_sae pch_n_sae vdd 0
vq_sel0_n_sae sel0_n_sae vdd 0
vq_sel1_n_sae sel1_n_sae vdd 0
va_sae sae_sae 0 0 ac 1
vh_sn_sae sn_sae vdd 0
vh_snb_sae snb_sae vdd 0

xsel0_n bl0_sel0_n blb0_sel0_n bl1_sel0_n blb1_sel0_n pch_n_sel0_n sel0_n_sel0_n sel1_n_sel0_n sae_sel0_n sn_sel0_n snb_sel0_n vdd 0 tavis_slice
vh_bl0_sel0_n bl0_sel0_n vdd 0
vh_blb0_sel0_n blb0_sel0_n vdd 0
vh_bl1_sel0_n bl1_sel0_n vdd 0
vh_blb1_sel0_n blb1_sel0_n vdd 0
vq_pch_n_sel0_n pch_n_sel0_n vdd 0
va_sel0_n sel0_n_sel0_n vdd 0 ac 1
vq_sel1_n_sel0_n sel1_n_sel0_n vdd 0
vq_sae_sel0_n sae_sel0_n 0 0
vh_sn_sel0_n sn_sel0_n vdd 0
vh_snb_sel0_n snb_sel0_n vdd 0

xsel1_n bl0_sel1_n blb0_sel1_n bl1_sel1_n blb1_sel1_n pch_n_sel1_n sel0_n_sel1_n sel1_n_sel1_n sae_sel1_n sn_sel1_n snb_sel1_n vdd 0 tavis_slice
vh_bl0_sel1_n bl0_sel1_n vdd 0
vh_blb0_sel1_n blb0_sel1_n vdd 0
vh_bl1_sel1_n bl1_sel1_n vdd 0
vh_blb1_sel1_n blb1_sel1_n vdd 0
vq_pch_n_sel1_n pch_n_sel1_n vdd 0
vq_sel0_n_sel1_n sel0_n_sel1_n vdd 0
va_sel1_n sel1_n_sel1_n vdd 0 ac 1
vq_sae_sel1_n sae_sel1_n 0 0
vh_sn_sel1_n sn_sel1_n vdd 0
vh_snb_sel1_n snb_sel1_n vdd 0

xbl0 bl0_bl0 blb0_bl0 bl1_bl0 blb1_bl0 pch_n_bl0 sel0_n_bl0 sel1_n_bl0 sae_bl0 sn_bl0 snb_bl0 vdd 0 tavis_slice
va_bl0 bl0_bl0 vdd 0 ac 1
vh_blb0_bl0 blb0_bl0 vdd 0
vh_bl1_bl0 bl1_bl0 vdd 0
vh_blb1_bl0 blb1_bl0 vdd 0
vq_pch_n_bl0 pch_n_bl0 vdd 0
vq_sel0_n_bl0 sel0_n_bl0 vdd 0
vq_sel1_n_bl0 sel1_n_bl0 vdd 0
vq_sae_bl0 sae_bl0 0 0
vh_sn_bl0 sn_bl0 vdd 0
vh_snb_bl0 snb_bl0 vdd 0

xblb0 bl0_blb0 blb0_blb0 bl1_blb0 blb1_blb0 pch_n_blb0 sel0_n_blb0 sel1_n_blb0 sae_blb0 sn_blb0 snb_blb0 vdd 0 tavis_slice
vh_bl0_blb0 bl0_blb0 vdd 0
va_blb0 blb0_blb0 vdd 0 ac 1
vh_bl1_blb0 bl1_blb0 vdd 0
vh_blb1_blb0 blb1_blb0 vdd 0
vq_pch_n_blb0 pch_n_blb0 vdd 0
vq_sel0_n_blb0 sel0_n_blb0 vdd 0
vq_sel1_n_blb0 sel1_n_blb0 vdd 0
vq_sae_blb0 sae_blb0 0 0
vh_sn_blb0 sn_blb0 vdd 0
vh_snb_blb0 snb_blb0 vdd 0

xbl1 bl0_bl1 blb0_bl1 bl1_bl1 blb1_bl1 pch_n_bl1 sel0_n_bl1 sel1_n_bl1 sae_bl1 sn_bl1 snb_bl1 vdd 0 tavis_slice
vh_bl0_bl1 bl0_bl1 vdd 0
vh_blb0_bl1 blb0_bl1 vdd 0
va_bl1 bl1_bl1 vdd 0 ac 1
vh_blb1_bl1 blb1_bl1 vdd 0
vq_pch_n_bl1 pch_n_bl1 vdd 0
vq_sel0_n_bl1 sel0_n_bl1 vdd 0
vq_sel1_n_bl1 sel1_n_bl1 vdd 0
vq_sae_bl1 sae_bl1 0 0
vh_sn_bl1 sn_bl1 vdd 0
vh_snb_bl1 snb_bl1 vdd 0

xblb1 bl0_blb1 blb0_blb1 bl1_blb1 blb1_blb1 pch_n_blb1 sel0_n_blb1 sel1_n_blb1 sae_blb1 sn_blb1 snb_blb1 vdd 0 tavis_slice
vh_bl0_blb1 bl0_blb1 vdd 0
vh_blb0_blb1 blb0_blb1 vdd 0
vh_bl1_blb1 bl1_blb1 vdd 0
va_blb1 blb1_blb1 vdd 0 ac 1
vq_pch_n_blb1 pch_n_blb1 vdd 0
vq_sel0_n_blb1 sel0_n_blb1 vdd 0
vq_sel1_n_blb1 sel1_n_blb1 vdd 0
vq_sae_blb1 sae_blb1 0 0
vh_sn_blb1 sn_blb1 vdd 0
vh_snb_blb1 snb_blb1 vdd 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * frequency
let c_sn = 1e15 * imag(1 / v(sn_a)) / w
let c_snb = 1e15 * imag(1 / v(snb_b)) / w
let mismatch = 100 * (c_sn - c_snb) / c_snb
echo "sn_cap_ff = $&c_sn"
echo "snb_cap_ff = $&c_snb"
echo "cap_mismatch_pct = $&mismatch"

let ca = 1e15 * abs(imag(i(vh_sn_pch_n))) / w
let cb = 1e15 * abs(imag(i(vh_snb_pch_n))) / w
let cd = ca - cb
echo "couple_pch_n_sn_ff = $&ca"
echo "couple_pch_n_snb_ff = $&cb"
echo "couple_pch_n_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl0_pch_n))) / w
let cb = 1e15 * abs(imag(i(vh_blb0_pch_n))) / w
let cd = ca - cb
echo "couple_pch_n_bl0_ff = $&ca"
echo "couple_pch_n_blb0_ff = $&cb"
echo "couple_pch_n_bl0_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl1_pch_n))) / w
let cb = 1e15 * abs(imag(i(vh_blb1_pch_n))) / w
let cd = ca - cb
echo "couple_pch_n_bl1_ff = $&ca"
echo "couple_pch_n_blb1_ff = $&cb"
echo "couple_pch_n_bl1_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_sae))) / w
let cb = 1e15 * abs(imag(i(vh_snb_sae))) / w
let cd = ca - cb
echo "couple_sae_sn_ff = $&ca"
echo "couple_sae_snb_ff = $&cb"
echo "couple_sae_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl0_sae))) / w
let cb = 1e15 * abs(imag(i(vh_blb0_sae))) / w
let cd = ca - cb
echo "couple_sae_bl0_ff = $&ca"
echo "couple_sae_blb0_ff = $&cb"
echo "couple_sae_bl0_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl1_sae))) / w
let cb = 1e15 * abs(imag(i(vh_blb1_sae))) / w
let cd = ca - cb
echo "couple_sae_bl1_ff = $&ca"
echo "couple_sae_blb1_ff = $&cb"
echo "couple_sae_bl1_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_sel0_n))) / w
let cb = 1e15 * abs(imag(i(vh_snb_sel0_n))) / w
let cd = ca - cb
echo "couple_sel0_n_sn_ff = $&ca"
echo "couple_sel0_n_snb_ff = $&cb"
echo "couple_sel0_n_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl0_sel0_n))) / w
let cb = 1e15 * abs(imag(i(vh_blb0_sel0_n))) / w
let cd = ca - cb
echo "couple_sel0_n_bl0_ff = $&ca"
echo "couple_sel0_n_blb0_ff = $&cb"
echo "couple_sel0_n_bl0_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl1_sel0_n))) / w
let cb = 1e15 * abs(imag(i(vh_blb1_sel0_n))) / w
let cd = ca - cb
echo "couple_sel0_n_bl1_ff = $&ca"
echo "couple_sel0_n_blb1_ff = $&cb"
echo "couple_sel0_n_bl1_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_sel1_n))) / w
let cb = 1e15 * abs(imag(i(vh_snb_sel1_n))) / w
let cd = ca - cb
echo "couple_sel1_n_sn_ff = $&ca"
echo "couple_sel1_n_snb_ff = $&cb"
echo "couple_sel1_n_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl0_sel1_n))) / w
let cb = 1e15 * abs(imag(i(vh_blb0_sel1_n))) / w
let cd = ca - cb
echo "couple_sel1_n_bl0_ff = $&ca"
echo "couple_sel1_n_blb0_ff = $&cb"
echo "couple_sel1_n_bl0_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_bl1_sel1_n))) / w
let cb = 1e15 * abs(imag(i(vh_blb1_sel1_n))) / w
let cd = ca - cb
echo "couple_sel1_n_bl1_ff = $&ca"
echo "couple_sel1_n_blb1_ff = $&cb"
echo "couple_sel1_n_bl1_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_bl0))) / w
let cb = 1e15 * abs(imag(i(vh_snb_bl0))) / w
let cd = ca - cb
echo "couple_bl0_sn_ff = $&ca"
echo "couple_bl0_snb_ff = $&cb"
echo "couple_bl0_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_blb0))) / w
let cb = 1e15 * abs(imag(i(vh_snb_blb0))) / w
let cd = ca - cb
echo "couple_blb0_sn_ff = $&ca"
echo "couple_blb0_snb_ff = $&cb"
echo "couple_blb0_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_bl1))) / w
let cb = 1e15 * abs(imag(i(vh_snb_bl1))) / w
let cd = ca - cb
echo "couple_bl1_sn_ff = $&ca"
echo "couple_bl1_snb_ff = $&cb"
echo "couple_bl1_diff_ff = $&cd"
let ca = 1e15 * abs(imag(i(vh_sn_blb1))) / w
let cb = 1e15 * abs(imag(i(vh_snb_blb1))) / w
let cd = ca - cb
echo "couple_blb1_sn_ff = $&ca"
echo "couple_blb1_snb_ff = $&cb"
echo "couple_blb1_diff_ff = $&cd"
.endc
.end
