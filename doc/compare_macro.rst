Boosted and plain slices in the macro
=====================================

The react bench and ``make compare`` judge the latch alone. This page asks what the boost is
worth in the product: the same macro read twice at ss_cold (ss, 1.62 V, -40 C, high R and C),
once with the drawn boosted slices in all 32 positions, as signed off, and once with the drawn
plain slice (tavis_slice_plain, the same latch, tail switch and column without the capacitor,
the chain and the delay branch) in all 32 positions. The timer, row decoder, array, stimulus and
read program are the same, so SAE fires at the same point of the read and the plain slices'
lighter SAE load is counted.

``make compare_macro`` runs ``scripts/compare_macro.py``. It runs the read bench through
``signoff sim signoff/tavis.toml read --corner ss_cold``, takes the plain slice as signoff
extracts it (``signoff extract``), swaps it into every slice instance of the same deck and runs
that deck in ngspice, then measures both raw files with the read bench's own post-processing.

Run of 2026-12-26, started 00:44 UTC, extracted slices in the schematic macro. It ran with the
input pair at 1 um a finger, before the pair went to 1.5 um for the offset (doc/design_failures.rst,
"Offset over its limit on the drawn slice"), and has not been repeated since:

.. list-table::
   :header-rows: 1

   * - Figure
     - Boosted slices
     - Plain slices
   * - Access, port A (ns)
     - 2.716
     - 2.695
   * - Access, port B (ns)
     - 2.719
     - 2.700
   * - Least bitline split at SAE (mV)
     - 612.6
     - 611.5
   * - Least latch-node split at SAE (mV)
     - 83.07
     - 86.73
   * - Largest latch-node split at SAE (mV)
     - 119.9
     - 119.8
   * - Energy per read, port A alone (pJ)
     - 6.985
     - 4.872
   * - Energy per read, port B alone (pJ)
     - 6.980
     - 4.842
   * - Bit errors
     - 0
     - 0

The boost does not pay in the product. With the boosted slices the macro reads about 20 ps
slower than with plain ones at ss_cold, and a read costs 2.1 pJ more (43 %). In the latch alone
the boost is 13.1 % faster at 40 mV and 6.8 % faster at the macro's least latch-node split of
83 mV (react bench, extracted, ss_cold), but the chain's input and the 16 heavier slices slow
SAE, the capacitor and the plate load the latch nodes' common-mode fall, and at this split the
plain latch's own reaction is only about 300 ps of the 2.7 ns access. The latch-node split
itself is a little smaller with the boost (83.1 against 86.7 mV), because the boosted slice's
latch nodes carry more wiring.
