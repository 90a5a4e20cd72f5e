Boosted and plain sense amplifier
=================================

The boosted amplifier is compared with the same latch and tail switch without the coupling
capacitor and its chain (tavis_slice_plain). Both slices are drawn by ``layout/tavis_slice.tcl``
and extracted by signoff. Every figure on this page comes from the extracted slices in the run
of ``make compare`` at 2026-12-26 00:44 UTC, unless a row names another run. That run had the
input pair at 1 um a finger, before it went to 1.5 um for the offset, and has not been repeated
since.

How the comparison runs
-----------------------

``make compare`` runs ``scripts/compare.py``. It calls
``signoff sim signoff/tavis.toml react --corner ss_cold,tt`` once, so that signoff extracts
both slices and writes each corner's model header, and builds its decks under
``build/compare`` from ``benches/compare.sp`` with those extracted netlists. One deck runs
per corner and split, three at a time, each ngspice on one thread.

The deck is the react testbench stretched to two senses 9 ns apart, with 5 ns of precharge
between them, the low phase at 100 MHz. Both slices see the same sources through their own
bitline resistors, buffers and output latches. BL0 falls by the split while the mux is open,
the mux closes 0.2 ns before SAE, and the latch resolves the frozen split. The bitlines return
to VDD with the mux off, so the precharge that follows restores only the latch nodes, the
tail and the plate.

- Reaction is the time from SAE at half supply to a latch-node split of half supply, the
  measure of the react bench. The tables give it for the second sense, which starts from
  the tail that the first cycle and its precharge left, and for the first sense, which
  starts with the tail set to zero at time zero, as the react bench once measured.
- The latch-node split and the tail are taken where SAE crosses a tenth of the supply.
- Energy per sense is taken over the second cycle, from precharge release to the next
  release. It is the energy drawn by the slice's VDD pin (latch nodes, tail, chain and
  plate, and the column devices, which draw next to nothing here) plus the energy that the
  SAE driver puts into the slice's SAE pin (tail switch, chain input and wiring).

ss_cold (ss, 1.62 V, -40 C, high R and C)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Split (mV)
     - Latch-node split at SAE, boosted / plain (mV)
     - Reaction, boosted / plain (ps)
     - Speed-up (%)
     - First sense, boosted / plain (ps)
     - Speed-up (%)
     - Energy per sense, boosted / plain (fJ)
   * - 20
     - 23.2 / 22.4
     - 626.6 / 698.0
     - 10.2
     - 494.7 / 652.5
     - 24.2
     - 229.3 / 97.8
   * - 40
     - 44.3 / 43.0
     - 404.1 / 463.3
     - 12.8
     - 327.5 / 433.2
     - 24.4
     - 226.5 / 95.0
   * - 80
     - 85.7 / 84.1
     - 276.4 / 304.7
     - 9.3
     - 233.0 / 284.3
     - 18.1
     - 223.3 / 91.8
   * - 160
     - 167.5 / 166.5
     - 195.8 / 195.7
     - -0.1
     - 167.0 / 183.8
     - 9.2
     - 219.6 / 88.0

At 40 mV the tail stands at 0.88 V in the boosted slice and 0.93 V in the plain one as SAE rises
in the second sense, and the boosted tail falls to -0.051 V. In the first sense the tails stand
at 0.82 and 0.89 V. The react bench of the same signoff call gave 395.1 / 454.8 ps at 40 mV,
against 327.5 / 433.2 ps in the first sense.

Energy per sense at 40 mV, second cycle:

.. list-table::
   :header-rows: 1

   * - Share
     - Boosted (fJ)
     - Plain (fJ)
   * - VDD pin
     - 200.8
     - 77.4
   * - SAE pin
     - 25.6
     - 17.6
   * - Total
     - 226.5
     - 95.0
   * - 16 slices of a port (pJ)
     - 3.623
     - 1.521

tt (tt, 1.8 V, 27 C)
--------------------

.. list-table::
   :header-rows: 1

   * - Split (mV)
     - Latch-node split at SAE, boosted / plain (mV)
     - Reaction, boosted / plain (ps)
     - Speed-up (%)
     - First sense, boosted / plain (ps)
     - Speed-up (%)
     - Energy per sense, boosted / plain (fJ)
   * - 20
     - 23.4 / 22.9
     - 399.3 / 408.0
     - 2.1
     - 360.7 / 393.9
     - 8.4
     - 284.2 / 132.0
   * - 40
     - 44.3 / 43.7
     - 308.0 / 317.4
     - 3.0
     - 274.9 / 306.1
     - 10.2
     - 278.6 / 125.9
   * - 80
     - 85.6 / 85.1
     - 229.6 / 240.7
     - 4.6
     - 203.6 / 231.1
     - 11.9
     - 273.0 / 120.4
   * - 160
     - 167.2 / 168.0
     - 168.3 / 172.4
     - 2.4
     - 151.6 / 165.1
     - 8.1
     - 267.4 / 114.8

At 40 mV the tail stands at 1.12 V in the boosted slice and 1.19 V in the plain one as SAE rises
in the second sense, and the boosted tail falls to -0.071 V. In the first sense the tails stand
at 1.06 and 1.15 V. The react bench of the same signoff call gave 307.4 / 319.9 ps at 40 mV,
against 274.9 / 306.1 ps in the first sense.

Energy per sense at 40 mV, second cycle:

.. list-table::
   :header-rows: 1

   * - Share
     - Boosted (fJ)
     - Plain (fJ)
   * - VDD pin
     - 246.4
     - 104.0
   * - SAE pin
     - 32.1
     - 21.9
   * - Total
     - 278.6
     - 125.9
   * - 16 slices of a port (pJ)
     - 4.457
     - 2.015

What the comparison shows
-------------------------

- At ss_cold the speed-up of the boosted slice over the plain one lies between -0.1 and 12.8 %
  in the second sense, and between 9.2 and 24.4 % in the first (negative means slower).
- At tt the speed-up of the boosted slice over the plain one lies between 2.1 and 4.6 % in the
  second sense, and between 8.1 and 11.9 % in the first (negative means slower).
- The capacitor loads the tail. Until the chain switches, the plate is held at VDD, so the tail
  switch empties the tail and the capacitor together. In the second sense at 40 mV the boosted
  tail falls below 0.1 V 81 (ss_cold) and 62 (tt) ps after SAE, against 62 (ss_cold) and 46 (tt)
  ps for the plain tail.
- The plate crosses half supply 216 (ss_cold) and 137 (tt) ps after SAE. At ss_cold that is
  after the 196 ps in which the plain latch resolves 160 mV. The boost then comes late and the
  slower tail remains, which fits the boosted latch losing most at large splits.
- After SAE falls, the chain lifts the plate while precharge lifts the tail through the input
  pair. The tails start the second sense at 0.88 (boosted) and 0.93 V (plain) at ss_cold, 1.12
  (boosted) and 1.19 V (plain) at tt.
- In the first sense the tail starts from the zero of the initial condition and charges through
  the input pair while the split develops. With the capacitor on the tail that draws more
  charge, which amplifies the split before SAE. At 40 mV and ss_cold the latch-node split at SAE
  is 57.0 mV in the boosted slice against 45.2 mV in the plain one, and 44.3 against 43.0 mV in
  the second sense.
- In the macro the input pair charges the tail whenever the latch nodes are precharged, so a
  read does not start from an empty tail, and the second sense is the case to quote. The react
  bench, and with it the boost_speedup row, measures the second of two reads too.
- The plain tail charges slowly through the input pair during precharge, and a higher tail makes
  the plain latch slower, so the second-sense figures depend on the precharge time. With 1 ns of
  precharge (``make compare`` at commit 75d5d07, 2026-12-25 15:51 UTC, extracted) the plain tail
  reached 0.91 V at ss_cold and the speed-up at 40 mV was -2.6 %, against 0.93 V and 12.8 %
  here.
- The boost costs energy in every sense. At 40 mV the boosted slice draws 200.8 (ss_cold) and
  246.4 (tt) fJ on its VDD pin against 77.4 (ss_cold) and 104.0 (tt) fJ, and 25.6 (ss_cold) and
  32.1 (tt) fJ on SAE against 17.6 (ss_cold) and 21.9 (tt) fJ.

Figures
-------

``make datasheet_plots`` draws these from ``build/compare/compare.csv`` and the raw files of the
40 mV decks. Each caption names the run that it reads.

.. image:: reaction_split.png

.. image:: tail_waveform.png

The macro read with the plain slice in every position against the boosted slices, same timer,
is in doc/compare_macro.rst (``make compare_macro``).

Offset and area
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Boosted
     - Plain
     - Run
   * - Offset sigma, 40 samples at tt (mV)
     - 7.16
     - 6.54
     - signoff sim signoff/tavis.toml offset and signoff run signoff/tavis_slice_plain.toml, 2026-12-26, extracted
   * - GDS outline (um)
     - 9.60 x 27.98
     - 9.60 x 19.62
     - ``make compare``, 2026-12-26 00:44 UTC, KLayout on the GDS of ``make layout``
   * - GDS outline (um2)
     - 268.56
     - 188.40
     - as above

The plain reference is the same drawing with the capacitor, the chain and its delay branch left
out, so the difference of 80 um2 is what the boost costs in area.

All 8 runs finished.
