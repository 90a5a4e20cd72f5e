Tavis cell read noise margin with both wordlines high
.option num_threads=1

* SUPPLY AND BIASED CELLS
Vsup vdd 0 {vdd}
xright vdd vdd vdd vdd vdd vdd vdd 0 tavis_cell
xleft vdd vdd vdd vdd vdd vdd vdd 0 tavis_cell

* ROTATED AXES
* Each cell has one storage node tied by an ideal source to its other node along the line qb = q + c.
* The free half-cell then lands where its transfer curve meets that line, so both curves are sampled
* on one common grid of c, and the loop of each cell is broken without editing the cell.
Vc c 0 0
Eright xright.q 0 xright.qb c 1
Eleft xleft.qb c xleft.q 0 1

.save v(c) v(xright.q) v(xright.qb) v(xleft.q) v(xleft.qb)

.control
set num_threads=1
let top = @vsup[dc]
let bottom = -top
dc Vc $&bottom $&top 0.002

* LOBES ALONG THE DIAGONAL
let side = ((v(xright.q) + v(xright.qb)) - (v(xleft.q) + v(xleft.qb))) / 2
let upper = vecmax(side * (v(c) gt 0))
let lower = vecmax(-side * (v(c) lt 0))
let upper_mv = 1000 * upper
let lower_mv = 1000 * lower
let rnm = upper_mv
if lower_mv < upper_mv
  let rnm = lower_mv
end
echo "rnm_upper_mv = $&upper_mv"
echo "rnm_lower_mv = $&lower_mv"
echo "rnm_mv = $&rnm"
.endc
.end
