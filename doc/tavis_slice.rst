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

Every slice is 9.2 um wide, the pitch of two cells. With the lean chain the boosted slices are
27.975 um tall (LEF outline) and the plain one 19.625 um. The LVS figure of ``signoff run`` on
the slice configurations (2026-12-26, runs ending about 00:45 UTC, after the restore PMOS went
to 1 um) is 268.56 um2 for either boosted slice, 525.93 um2 for either two-slice array and
188.40 um2 for the plain one; it counts the wells, which run 0.2 um past each side edge, while
the LEF outline keeps the 9.2 um pitch.

Floor plan
----------

From the top edge down:

- the bitline entry, where every line steps 1.38 um on metal 2 from its array track to its
  column's body tracks, so the two lines of a pair have the same length and shape;
- each column's precharge, two mirrored devices under that column, PCH_N below them;
- each column's two mux devices mirrored about the column centre, between SEL1_N and SEL0_N;
- SN and SNB crossing the slice as a pair on metal 3, over a VDD plate on metal 1, changing
  places 0.3 um right of the slice centre;
- the latch-node precharge and equaliser, a VDD rail, then the PMOS pair;
- a VSS rail, the input pair as fingers A B B A with a dummy at each end, the VSS rail, SAE;
- the tail switch as two fingers mirrored about the centre;
- the chain (I1, D1, D2, I2 and the plate NAND), NMOS over PMOS;
- the capacitor, unrotated, with its top plate (metal 4) on the tail.

The routes of the two latch nodes are drawn as mirror images wherever the circuit allows:

- every mux drain drops on metal 2 to the lower metal 3 line, so the four drops have one length
  and each crosses the other node's line once;
- the SNB track starts level with the SN track and runs on below the input pair's SNB line;
- the PMOS pair's SN route (below the pair) and SNB route (above it) each run 0.33 um from a VDD
  rail, and the input pair's SN and SNB lines each 0.32 um from a VSS rail;
- SN holds the upper metal 3 line in column 0 and the lower in column 1, and SNB the others, so
  the select lines see both nodes alike. SN steps down on metal 3 and SNB steps up on metal 2;
- PCH_N reaches the latch-node precharge on metal 4 at the slice centre, well above the bitlines.
  It steps 1.3 um left to pass the latch-node lines where both run straight, since over the
  crossing it coupled more to SN.

Taps run edge to edge and every diffusion stays at least 0.315 um from the side edges. The
VDD rails are joined through the wells and the VSS rails through the substrate inside the
slice, and by the level above.

Sizes
-----

Every device size is a variable at the top of ``layout/tavis_slice.tcl`` (``size(...)``), and
the routing follows it. A resize changes that line and the matching line of the schematic.
The bitline precharge has no equaliser (``bitline_equaliser`` 0, as the schematic); set to 1 it
draws the three-finger precharge with the equaliser, which the schematic no longer has.
``cross_offset`` and ``pch_offset`` place the latch-node crossing and the PCH_N drop. DRC and LVS
were run with the sizes of the schematics in this commit: the lean one-shot chain (XI1N 0.6,
XI2P 1.2, XI3PA 0.6, XI3PB 1, XI3NA and XI3NB 1.2 um, delay branch at 0.15 um channels). The drawing before this one, with the
bitline equalisers and without the crossing, was also checked in a scratch copy with the chain
at i1n_w 1.5, i2p_w 3, i3pb_w 1, i3na_w 3, i3nb_w 3 and delay_l 0.3 um (both ported slices and
their arrays passed, and the boosted slice measured 303.12 um2). That check has not been
repeated on this drawing.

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

The latch_cap bench of each ported configuration gives each latch node's total capacitance and,
per aggressor, its coupling to SN and SNB and to the two lines of each bitline pair, with the
aggressor driven by 1 V AC and the victims held at AC ground. The tail and the plate are inner
nets that a deck cannot drive, so the inner_coupling bench sums the extracted capacitors
between them and the latch nodes. Their device capacitances are not in that sum; the input pair
gives the tail the same gate overlap on both nodes. Figures at tt, extracted, from ``signoff run
signoff/tavis_slice.toml -j 2`` (ending 23:27 UTC) and ``signoff run signoff/tavis_slice_b.toml
-j 2`` (ending 23:28 UTC), 2026-12-25, as SN less SNB and each pair's true line less its
complement, in fF:

============ ========== ============ ============ ========== ============ ============
Aggressor    A: SN-SNB  A: BL0-BLB0  A: BL1-BLB1  B: SN-SNB  B: BL0-BLB0  B: BL1-BLB1
============ ========== ============ ============ ========== ============ ============
PCH_N        0.015      -0.011       -0.011       0.048      0.015        0.012
SAE          0.011      0            0            0.011      0            0
SEL0_N       -0.013     0.0002       0            -0.008     0.0002       0.0004
SEL1_N       -0.005     -0.0006      -0.0002      -0.005     0.002        0.002
tail         0.016                                0.016
plate        0                                    0
============ ========== ============ ============ ========== ============ ============

Each bitline couples mostly to its own latch node through its mux device, and the table below
sets each true line's coupling to SN against its complement's to SNB, in fF:

========== ================= ================= ================= =================
Slice      BL0 to SN         BLB0 to SNB       BL1 to SN         BLB1 to SNB
========== ================= ================= ================= =================
Port A     0.220             0.240             0.203             0.214
Port B     0.264             0.198             0.245             0.258
========== ================= ================= ================= =================

Up to 0.04 fF of these splits is not in the wiring. Magic names the right-hand strip of
every mux device its drain, so one device of each mirrored pair has its bitline as drain and
the other its latch node, and the model's drain-to-source and source-to-drain capacitances of an
off device differ (0.017 against 0.024 fF, from the same deck with the wiring capacitors taken
out). The wiring alone gives 0.02 to 0.025 fF more from BL0 to SN than from BLB0 to SNB, and
0.012 to 0.014 fF less from BL1 to SN than from BLB1 to SNB, on both slices.

The latch nodes hold 15.05 fF (SN) and 14.76 fF (SNB) on port A's slice, 1.98 % apart, and
14.98 and 15.00 fF on port B's, -0.07 % apart, against the 2 % aim of latch_node_match. PCH_N on
port B's slice and the bitline-to-latch-node pairs on both are still outside the 0.02 fF aim;
see "Latch nodes unequal on the redrawn slice" in the design failures.
