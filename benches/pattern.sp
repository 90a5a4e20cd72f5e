Tavis pattern: physical checkerboard written and read on both ports
.include macro.inc
.include stim/pattern.spice

* uic: the run starts from the .ic states of the cells and latches with the
* supplies up; an operating point of the whole macro takes minutes and the
* first cycle resets the registers anyway. These benches judge bit errors only, so they
* take steps of up to 200 ps, which cut their time by an eighth at tt.
.tran 200p 290n uic

.control
set num_threads=1
save v(vdd) v(clka) v(clkb)
save v(qa0) v(qb0) v(qa1) v(qb1) v(qa2) v(qb2) v(qa3) v(qb3) v(qa4) v(qb4) v(qa5) v(qb5) v(qa6) v(qb6) v(qa7) v(qb7) v(qa8) v(qb8) v(qa9) v(qb9) v(qa10) v(qb10) v(qa11) v(qb11) v(qa12) v(qb12) v(qa13) v(qb13) v(qa14) v(qb14) v(qa15) v(qb15)
save v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7)
save v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7)
run
write pattern.raw
.endc
.end
