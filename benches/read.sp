Tavis read: access time, bitline split and energy per port
.include macro.inc
.include stim/read.spice

* uic: the run starts from the .ic states of the cells and latches with the
* supplies up; an operating point of the whole macro takes minutes and the
* first cycle resets the registers anyway.
.tran 100p 100n uic

.control
set num_threads=1
save v(vdd) v(clka) v(clkb) vmacro#branch
save v(qa0) v(qb0) v(qa1) v(qb1) v(qa2) v(qb2) v(qa3) v(qb3) v(qa4) v(qb4) v(qa5) v(qb5) v(qa6) v(qb6) v(qa7) v(qb7) v(qa8) v(qb8) v(qa9) v(qb9) v(qa10) v(qb10) v(qa11) v(qb11) v(qa12) v(qb12) v(qa13) v(qb13) v(qa14) v(qb14) v(qa15) v(qb15)
save v(xdut.bla0) v(xdut.blab0) v(xdut.bla1) v(xdut.blab1) v(xdut.bla30) v(xdut.blab30) v(xdut.bla31) v(xdut.blab31)
save v(xdut.blb0) v(xdut.blbb0) v(xdut.blb1) v(xdut.blbb1) v(xdut.blb30) v(xdut.blbb30) v(xdut.blb31) v(xdut.blbb31)
save v(xdut.xporta.sae) v(xdut.xporta.sn0) v(xdut.xporta.snb0) v(xdut.xporta.sn15) v(xdut.xporta.snb15)
save v(xdut.xportb.sae) v(xdut.xportb.sn0) v(xdut.xportb.snb0) v(xdut.xportb.sn15) v(xdut.xportb.snb15)
* ACCESS SEGMENTS AND FREEZE
save v(xdut.xporta.clki) v(xdut.xporta.wlen) v(xdut.xporta.wloff_n) v(xdut.wla0) v(xdut.wla7)
save v(xdut.xportb.clki) v(xdut.xportb.wlen) v(xdut.xportb.wloff_n) v(xdut.wlb0) v(xdut.wlb7)
save v(xdut.xporta.dwl) v(xdut.xporta.sel0_n) v(xdut.xporta.sel1_n) v(xdut.xportb.dwl) v(xdut.xportb.sel0_n) v(xdut.xportb.sel1_n)
run
write read.raw
.endc
.end
