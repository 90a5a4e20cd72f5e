Drawn column slice
==================

.. image:: tavis_slice.png

The column slice serves one bit of one port: the precharge of two columns, the 2:1 PMOS mux and
the boosted sense amplifier. ``layout/tavis_slice.tcl`` draws it from the kit's Magic device
generators, with plain paint and vias for the wiring, and ``make layout`` writes the GDS and
LEF of three slices under ``build/layout``:

- ``tavis_slice``, port A's slice, on the outer bitline tracks;
- ``tavis_slice_b``, port B's slice, on the inner bitline tracks (``doc/tavis_slice_b.png``);
- ``tavis_slice_plain``, port A's slice without the capacitor, the chain and the delay branch.

The two ported slices differ only in the entry from the array tracks. Each slice is also
written as a two-slice array (``tavis_slice_x2``, ``tavis_slice_b_x2``), so that DRC sees the
seam.

Every slice is 9.2 um wide, the pitch of two cells. The boosted slices are 27.375 um tall and
the plain one 18.925 um. The LVS figure of ``signoff run signoff/tavis_slice.toml`` (2026-12-25,
22:22 UTC) is 262.80 um2 for either boosted slice and 181.68 um2 for the plain one; it counts
the wells, which run 0.2 um past each side edge, while the LEF outline keeps the 9.2 um pitch.

Floor plan
----------

From the top edge down:

- the bitline entry, where every line steps 1.38 um on metal 2 from its array track to its
  column's body tracks, so the two lines of a pair have the same length and shape;
- each column's precharge and equaliser under that column, PCH_N below them;
- each column's two mux devices mirrored about the column centre, between SEL1_N and SEL0_N;
- SN and SNB crossing the slice once as a pair on metal 3;
- the latch-node precharge and equaliser, then the PMOS pair;
- the input pair as fingers A B B A with a dummy at each end, the VSS rail, SAE;
- the tail switch as two fingers mirrored about the centre;
- the chain (I1, D1, D2, I2 and the plate NAND), NMOS over PMOS;
- the capacitor, unrotated, with its top plate (metal 4) on the tail.

Taps run edge to edge and every diffusion stays at least 0.315 um from the side edges. The
VDD rails are joined through the wells and the VSS rails through the substrate inside the
slice, and by the level above.

Sizes
-----

Every device size is a variable at the top of ``layout/tavis_slice.tcl`` (``size(...)``), and
the routing follows it. A resize changes that line and the matching line of the schematic;
``bitline_equaliser`` set to 0 draws the bitline precharge without its equaliser. DRC and LVS
were run with the sizes of the schematics in this commit only.

Ports
-----

All ports are labelled on metal in the top cell and made ports with their class and use.

======== ======= =========================================================
Port     Layer   Place
======== ======= =========================================================
BL0      metal 2 top edge, x = 0.46 um (port A), 4.14 um (port B)
BLB0     metal 2 top edge, x = 1.38 um (port A), 3.22 um (port B)
BLB1     metal 2 top edge, x = 7.82 um (port A), 5.98 um (port B)
BL1      metal 2 top edge, x = 8.74 um (port A), 5.06 um (port B)
PCH_N    metal 1 across the slice
SEL1_N   metal 1 across the slice
SEL0_N   metal 1 across the slice
SAE      metal 1 across the slice
SN       metal 2 track end at the input pair, x = 2.18 um
SNB      metal 2 track end at the input pair, x = 7.02 um
VDD      metal 1 rails across the slice (power)
VSS      metal 1 rails across the slice (ground)
======== ======= =========================================================

Extracted figures
-----------------

The latch_cap bench of the slice configuration gives each latch node's total capacitance and,
per aggressor, its coupling to SN and SNB and to the two lines of each bitline pair, with the
aggressor driven by 1 V AC and the victims held at AC ground. Figures of port A's slice at tt,
extracted, from ``signoff run signoff/tavis_slice.toml`` (2026-12-25, 22:22 UTC):

============ ========= ========= =========== ================ ================
Aggressor    SN (fF)   SNB (fF)  SN - SNB    BL0 - BLB0 (fF)  BL1 - BLB1 (fF)
============ ========= ========= =========== ================ ================
PCH_N        0.244     0.472     -0.228      -0.035           -0.035
SAE          0.062     0.052     0.010       0                0
SEL0_N       0.323     0.271     0.052       0.0002           0.0002
SEL1_N       0.174     0.159     0.015       0.0008           0.0009
============ ========= ========= =========== ================ ================

Each bitline couples mostly to its own latch node through its mux device: BL0 0.221 fF to SN
against BLB0 0.240 fF to SNB, and BL1 0.253 fF to SN against BLB1 0.246 fF to SNB. The plate and
the tail are inner nets that the bench cannot drive, so their coupling is not measured.

The latch nodes hold 13.95 fF (SN) and 13.38 fF (SNB), 4.27 % apart, outside the 2 % aim of
the row latch_node_match. PCH_N, SEL0_N and the bitline pairs against PCH_N are above the
0.02 fF aim; see "Latch nodes unequal on the redrawn slice" in the design failures.
