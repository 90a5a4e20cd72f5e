Drawn column slice
==================

.. image:: tavis_slice.png

The column slice serves one bit of one port: the precharge of two columns, the 2:1 PMOS mux and
the boosted sense amplifier. It is drawn by ``layout/tavis_slice.tcl`` from the kit's Magic
device generators, with plain paint and vias for the wiring, and ``make layout`` writes
``build/layout/tavis_slice.gds``. The same script draws the plain reference slice
(``tavis_slice_plain``), which is the same layout without the capacitor, the chain and the SAE
route to the chain.

The slice is 9.2 um wide, the pitch of two cells, and 22.8 um tall (209.76 um2, the LVS
figure of ``signoff run signoff/tavis_slice.toml``).

Floor plan
----------

From the top edge down:

- bitline precharge and equaliser of both columns, on one VDD rail, with PCH_N below them;
- the bitlines moving from their array tracks to the mux on metal 3, one level each;
- the mux, SN device on the left and SNB device on the right, between SEL1_N and SEL0_N;
- the latch-node precharge and equaliser, then the PMOS pair;
- the input pair as fingers A B B A with a dummy at each end, the tail switch beside them;
- the three-inverter chain with the capacitor above it on metal 3 and metal 4.

Every device of one well shares one nwell with taps under the VDD rails. The input pair has
VSS on both sides of its fingers, the rail below and a shield above, so that SN and SNB see
the same surroundings. The tail runs on metal 3 over the input pair and reaches the
capacitor's top plate on metal 4. SN and SNB run on metal 2 tracks mirrored about the latch
centre from the mux down to the bottom edge.

Ports
-----

All ports are labelled on metal in the top cell. The bitline tracks follow the array's port A
pitch of 0.92 um.

======== ======= ==================================================
Port     Layer   Place
======== ======= ==================================================
BL0      metal 2 top edge, x = 0.46 um
BLB0     metal 2 top edge, x = 1.38 um
BLB1     metal 2 top edge, x = 7.82 um
BL1      metal 2 top edge, x = 8.74 um
PCH_N    metal 1 across the slice
SEL1_N   metal 1 across the slice
SEL0_N   metal 1 across the slice
SAE      metal 1 across the slice
SN       metal 2 bottom edge, x = 2.68 um
SNB      metal 2 bottom edge, x = 7.52 um
VDD      metal 1 four rails across the slice, joined by the level above
VSS      metal 1 one rail across the slice
======== ======= ==================================================

Extracted figures
-----------------

The latch nodes' total capacitance comes from the latch_cap bench of the slice
configuration, which drives a 1 A AC current into one node with the other held
(``signoff sim signoff/tavis_slice.toml latch_cap --corner tt,ss_cold,ff_hot``, 2026-12-25,
extracted). The row latch_node_match of the slice configuration prints the tt figure in every
sign-off run as a design aim of 2 %.

================================ ======== ======== ===========
Figure                           tt       ss_cold  ff_hot
================================ ======== ======== ===========
SN (fF)                          12.33    12.47    13.74
SNB (fF)                         12.44    12.57    13.84
SN against SNB (%)               -0.85    -0.84    -0.77
================================ ======== ======== ===========

The schematic gives 6.96 fF a node (the same bench with ``--schematic`` at tt, 2026-12-25), so
the drawing adds about 5.4 fF of wiring to each.
