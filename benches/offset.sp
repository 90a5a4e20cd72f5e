Tavis sense amplifier input offset by bisection of the bitline split
.include ../spice/tavis_slice.spice
.include offset.inc

* DEVICE UNDER TEST
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice
.end
