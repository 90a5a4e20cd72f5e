Tavis traffic: distinct words and mixed writes and reads on both ports at 100 MHz
.include macro.inc
.include stim/traffic.spice

* uic: the run starts from the .ic states of the cells and latches with the
* supplies up; an operating point of the whole macro takes minutes and the
* first cycle resets the registers anyway.
.tran 100p 280n uic

.control
set num_threads=1
save v(vdd) v(clka) v(clkb)
save v(qa0) v(qb0) v(qa1) v(qb1) v(qa2) v(qb2) v(qa3) v(qb3) v(qa4) v(qb4) v(qa5) v(qb5) v(qa6) v(qb6) v(qa7) v(qb7) v(qa8) v(qb8) v(qa9) v(qb9) v(qa10) v(qb10) v(qa11) v(qb11) v(qa12) v(qb12) v(qa13) v(qb13) v(qa14) v(qb14) v(qa15) v(qb15)
run
write traffic.raw
.endc
.end
