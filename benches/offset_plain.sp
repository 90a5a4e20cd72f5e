Tavis plain slice input offset by bisection of the bitline split
.include ../spice/tavis_slice_plain.spice
.include offset.inc

* DEVICE UNDER TEST
* The same latch without its capacitor and chain, for the comparison in the datasheet.
xdut bl0 blb0 bl1 blb1 pch_n sel0_n vdd sae sn snb vdd 0 tavis_slice_plain
.end
