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

Every slice is 9.2 um wide, the pitch of two cells. The boosted slices are 28.075 um tall and
the plain one 19.625 um. The LVS figure of ``signoff run`` on the three slice configurations
(2026-12-25, runs ending 22:45 to 22:47 UTC) is 269.52 um2 for either boosted slice and
188.40 um2 for the plain one; it counts the wells, which run 0.2 um past each side edge, while the LEF outline
keeps the 9.2 um pitch.

Floor plan
----------

From the top edge down:

- the bitline entry, where every line steps 1.38 um on metal 2 from its array track to its
  column's body tracks, so the two lines of a pair have the same length and shape;
- each column's precharge and equaliser under that column, PCH_N below them;
- each column's two mux devices mirrored about the column centre, between SEL1_N and SEL0_N;
- SN and SNB crossing the slice once as a pair on metal 3, over a VDD plate on metal 1;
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
- PCH_N reaches the latch-node precharge on metal 4 at the slice centre, well above the bitlines
  and the latch-node tracks.

Taps run edge to edge and every diffusion stays at least 0.315 um from the side edges. The
VDD rails are joined through the wells and the VSS rails through the substrate inside the
slice, and by the level above.

Sizes
-----

Every device size is a variable at the top of ``layout/tavis_slice.tcl`` (``size(...)``), and
the routing follows it. A resize changes that line and the matching line of the schematic;
``bitline_equaliser`` set to 0 draws the bitline precharge without its equaliser. DRC and LVS
were run with the sizes of the schematics in this commit, and once more in a scratch copy with
the chain at i1n_w 1.5, i2p_w 3, i3pb_w 1, i3na_w 3, i3nb_w 3 and delay_l 0.3 um (both ported
slices and their arrays passed; the boosted slice then measures 303.12 um2).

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
signoff/tavis_slice.toml`` (ending 22:45 UTC) and ``signoff run signoff/tavis_slice_b.toml -j 2``
(ending 22:47 UTC), 2026-12-25, as SN less SNB and each pair's true line less its complement, in fF:

============ ========== ============ ============ ========== ============ ============
Aggressor    A: SN-SNB  A: BL0-BLB0  A: BL1-BLB1  B: SN-SNB  B: BL0-BLB0  B: BL1-BLB1
============ ========== ============ ============ ========== ============ ============
PCH_N        -0.018     -0.014       -0.014       0.003      0.010        0.010
SAE          0.010      0            0            0.010      0            0
SEL0_N       0.036      0.0002       0            0.041      0.0002       0.0004
SEL1_N       0.016      -0.0005      -0.0002      0.016      0.002        0.002
tail         -0.007                               -0.007
plate        0                                    0
============ ========== ============ ============ ========== ============ ============

PCH_N couples 0.272 fF to SN and 0.290 fF to SNB on port A's slice (0.244 and 0.472 before the
routes were moved). Each bitline couples mostly to its own latch node through its mux device.
On port A's slice BL0 gives SN 0.261 fF against BLB0 to SNB 0.240 fF, and BL1 gives SN 0.252 fF
against BLB1 to SNB 0.206 fF. On port B's slice the same figures are 0.225 against 0.198 fF
and 0.253 against 0.209 fF.

The latch nodes hold 14.84 fF (SN) and 14.34 fF (SNB) on port A's slice, 3.50 % apart, and
14.70 and 14.46 fF on port B's, 1.66 % apart, against the 2 % aim of latch_node_match. SEL0_N
on both slices, the bitline-to-latch-node pairs and port A's totals are still outside the aims;
see "Latch nodes unequal on the redrawn slice" in the design failures.
