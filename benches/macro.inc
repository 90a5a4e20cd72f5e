* MACRO UNDER TEST
.include ../spice/tavis.spice
.include ../spice/tavis_port.spice
.include ../spice/tavis_array.spice
.include ../spice/tavis_slice.spice
.include ../spice/tavis_slice_b.spice
.include ../build/tavis_ctrl.spice

* SOLVER
* KLU factors the macro's matrix (about 6400 transistors) in half the time of the
* default sparse solver. No macro bench runs .noise, which KLU breaks.
.option klu

* SUPPLIES
* The macro has its own source so that its energy is read apart from the input buffers.
vsupply vdd 0 {vdd}
vmacro vddm 0 {vdd}

xdut clka ena wea aa0 aa1 aa2 aa3 da0 da1 da2 da3 da4 da5 da6
+ da7 da8 da9 da10 da11 da12 da13 da14 da15 qa0 qa1 qa2 qa3 qa4
+ qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 clkb enb web
+ ab0 ab1 ab2 ab3 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ db10 db11 db12 db13 db14 db15 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 rst_n vddm 0 tavis
