Crossings outside the corner set
================================

The five corners pair each process with one end of the supply and temperature ranges. The
specification's ranges also allow the other pairings, so we run each block's shortest bench
once at the crossings that can hurt it. ``make crossings`` runs them through
``scripts/crossings.py``. Every figure below is from the run of 2026-12-25 14:08 UTC, with
the tail testbench loading SAE with the other 15 drawn slices, and every run finished.

Read path
---------

The read bench runs the macro with the 32 extracted slices and the rest as schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Access A / B (ns)
     - Bitline split, least (mV)
     - Latch-node split (mV)
     - Bit errors
   * - ss, 1.62 V, 125 C (slow and hot, for access)
     - ``signoff sim signoff/tavis.toml read --corner ss_cold --at temp=125``
     - 2.590 / 2.592
     - 414.1
     - 90.1 to 170.4
     - 0
   * - ff, 1.62 V, 125 C (fast and hot at low supply, for split)
     - ``signoff sim signoff/tavis.toml read --corner ff_hot --at vdd=1.62``
     - 1.808 / 1.812
     - 518.1
     - 102.0 to 200.4
     - 0

Access and split hold with a wide margin at both crossings. At ss, 125 C the least latch-node
split is 90.1 mV, below the design aim of 100 mV that the five corners meet; we did not trace
which read sets it. It stays far above the offset of the amplifier (sigma 6.46 mV over 200
seeds, see doc/design_failures.rst), so it is kept here as a listed figure and not as a row.
The energy rows print 5.30 and 5.94 pJ, which are judged only at tt.

Sense amplifier tail
--------------------

The tail bench of the macro configuration, extracted slice, at both supplies:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - tail_min at 1.62 V (V)
     - tail_min at 1.98 V (V)
   * - ff, -40 C, low MIM capacitance (the ff_hot corner's set)
     - ``signoff sim signoff/tavis.toml tail --corner ff_hot --at temp=-40``
     - -0.0605
     - -0.0725
   * - ss, 125 C, high MIM capacitance (the ss_cold corner's set)
     - ``signoff sim signoff/tavis.toml tail --corner ss_cold --at temp=125``
     - -0.0426
     - -0.0512

The sign-off corners tie the MIM capacitance to the resistor and capacitor skew of the corner.
To set it apart from the transistors, the script also runs the schematic tail testbench with
the kit's ``parameters_cap_high`` or ``parameters_cap_low`` set included after the transistor
section, at 1.98 V, where the dip is deepest:

============ ======= ============ ============== ==================== ==================
process      temp    MIM          tail_min (V)   tail below 0.1 V     plate edge
                                                 (ps after SAE)       (ps after SAE)
============ ======= ============ ============== ==================== ==================
ff           -40 C   high         -0.0881        40                   25
ff           -40 C   low          -0.0767        40                   30
ff           125 C   high         -0.0898        50                   30
ss           -40 C   high         -0.0764        55                   35
ss           -40 C   low          -0.0756        55                   80
tt           27 C    high         -0.0838        55                   30
============ ======= ============ ============== ==================== ==================

The deepest dip of every crossing is -0.090 V (ff, 125 C, 1.98 V, high MIM, schematic), a
quarter of the way to the -0.35 V limit. The estimate of -0.30 to -0.33 V for ff, -40 C, 1.98 V with
high MIM capacitance in the design review of the plan came from a capacitive divider, and the
dip is not one (doc/tail_sweep.rst).

Bit cell
--------

The rnm bench, 20 seeded samples of the cell schematic with both wordlines high:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command
     - Least read margin (mV)
   * - fs, 1.98 V, 125 C (high supply for read stability)
     - ``signoff sim signoff/tavis.toml rnm --corner fs_hot --at vdd=1.98``
     - 394.2 (sample 18)
   * - sf, 1.62 V, 125 C
     - ``signoff sim signoff/tavis.toml rnm --corner sf_cold --at temp=125``
     - 253.2 (sample 18)

Both are well above the 120 mV limit. The sf, 125 C crossing gives the lowest margin we have
seen, 28.7 mV under the worst of the five corners (281.9 mV at sf_cold in the CI run).
