Boost sweep
===========

The sense amplifier pulls its tail below ground with a cap_mim_m3_1 capacitor whose bottom
plate is driven by three inverters from SAE. The second cut has a 3 x 2 um capacitor, a
1.68 um tail switch and a chain of minimum inverters with a 1 um last NMOS. The input pair is
two 1 x 0.5 um fingers a side, and the PMOS pair is 0.42 x 0.3 um.

The sizes were chosen from an earlier run of the tail sweep, and the run below repeats it
with the current loads. Every figure on this page is from the schematic.

How the sweep runs
------------------

``make tail_sweep`` runs ``scripts/tail_sweep.py``. It writes its decks under
``build/tail_sweep`` from the design amplifier and the tail and react testbenches, and runs
ngspice directly, three runs at a time, 14 runs in all:

- the capacitor at 1 and 4 times its area (the width scaled, as a width typed for the total
  would be) and the tail switch at 1 and 1/4 of its width;
- the tail testbench at ss, -40 C, 1.98 V and at ff, -40 C, 1.98 V, both with high MIM
  capacitance;
- the react testbench for each of the four amplifiers at ss_cold (ss, -40 C, 1.62 V, high MIM
  capacitance), with the plain latch given the same tail switch;
- one energy run and one latch-node capacitance run of the design amplifier at tt, 1.8 V, 27 C.

Each deck loads the kit's combined library with ``.lib sky130.lib.spice ss`` (or ``ff``,
``tt``). The kit has no section for high MIM capacitance. Its parameter set
``continuous/parameters_cap_high.spice``, included after the section, raises the area
capacitance from 2.0 to 2.23 fF/um2 and the edge growth from 0.15 to 0.245 um. The 1 x 1 um
capacitor then measures 3.457 fF against 2.645 fF.

The tail figures are the lowest tail voltage over both sense cycles, the time after SAE at
which the tail first falls below 0.1 V, and the time after SAE at which the plate crosses half
supply. With the larger capacitors the falling tail drags the plate down through the
capacitor, so the plate crosses half supply early there. Speed-up per fF divides the speed-up
by the capacitance at ss_cold.

Results
-------

Run of 2026-12-25 14:05 UTC, ``make tail_sweep``, schematic, with the lean output latch, the
SAE driver of the current timer and the other 15 slices on SAE in the tail testbench. All 14
runs finished.
The sizes were chosen from an earlier run of the same script (10:23 UTC, with the first output
latch's SAE and latch-node loads), which gave 31.5 % for the chosen amplifier and 32.3 % with
a quarter tail switch.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - C at ss_cold (fF)
     - Tail switch
     - Condition
     - tail_min (V)
     - Tail below 0.1 V (ps)
     - Plate edge (ps)
     - Boosted / plain (ps)
     - Speed-up (%)
     - Speed-up per fF (%)
   * - 1 x (3 x 2 um)
     - 16.2
     - 1 x (1.68 um)
     - ss, -40 C, 1.98 V
     - -0.076
     - 55
     - 35
     - 196.7 / 309.2
     - 36.4
     - 2.24
   * - 1 x (3 x 2 um)
     - 16.2
     - 1 x (1.68 um)
     - ff, -40 C, 1.98 V, MIM high
     - -0.088
     - 40
     - 25
     - 196.7 / 309.2
     - 36.4
     - 2.24
   * - 1 x (3 x 2 um)
     - 16.2
     - 1/4 (0.42 um)
     - ss, -40 C, 1.98 V
     - -0.087
     - 95
     - 85
     - 193.4 / 295.1
     - 34.5
     - 2.12
   * - 1 x (3 x 2 um)
     - 16.2
     - 1/4 (0.42 um)
     - ff, -40 C, 1.98 V, MIM high
     - -0.154
     - 60
     - 50
     - 193.4 / 295.1
     - 34.5
     - 2.12
   * - 4 x (12 x 2 um)
     - 61.3
     - 1 x (1.68 um)
     - ss, -40 C, 1.98 V
     - -0.104
     - 60
     - 35
     - 104.9 / 309.2
     - 66.1
     - 1.08
   * - 4 x (12 x 2 um)
     - 61.3
     - 1 x (1.68 um)
     - ff, -40 C, 1.98 V, MIM high
     - -0.101
     - 40
     - 20
     - 104.9 / 309.2
     - 66.1
     - 1.08
   * - 4 x (12 x 2 um)
     - 61.3
     - 1/4 (0.42 um)
     - ss, -40 C, 1.98 V
     - -0.202
     - 95
     - 80
     - 152.4 / 295.1
     - 48.3
     - 0.79
   * - 4 x (12 x 2 um)
     - 61.3
     - 1/4 (0.42 um)
     - ff, -40 C, 1.98 V, MIM high
     - -0.199
     - 60
     - 45
     - 152.4 / 295.1
     - 48.3
     - 0.79

The react times are at ss_cold, 1.62 V, with a 40 mV split, so each amplifier has one react
figure for its two tail rows.
These react times come from the react testbench as it stood at that run, one sense from a tail
set to 0 V at time zero, which overstates the speed-up. The testbench now measures the second of
two reads, and the design amplifier's speed-up there is 3.7 % (doc/design_failures.rst, "Boost
speed-up measured from an empty tail"). The sweep has not been rerun with it.

Energy of one read at tt, 1.8 V, per amplifier, from the same run. The deck is the tail
testbench with zero-volt sources inside a copy of the amplifier, on the latch supply (PMOS
pair and latch-node precharge), the chain supply, the SAE pin and the plate. It integrates
over the first read cycle, from precharge release to the next precharge release.

.. list-table::
   :header-rows: 1

   * - Share
     - fJ per amplifier
     - 16 amplifiers (pJ)
     - Budget (pJ)
   * - Latch supply (latch nodes and tail)
     - 37.7
     - 0.604
     - 0.62 (latch nodes)
   * - Boost capacitor (plate charge)
     - 24.6
     - 0.393
     - 0.3
   * - Chain
     - 14.6
     - 0.234
     - 0.15 (tails and chains)
   * - SAE pin (tail switch and chain input, 2.52 um of gate)
     - 13.1
     - 0.210
     - 0.25 (all of SAE)
   * - Total
     - 90.0
     - 1.440
     -

The latch node measures 7.7 fF at tt with precharge, mux and SAE off (SN stepped 0.1 V with
SNB held, the output latch attached). The drawn slice adds about 5 fF of wiring to each node
(doc/tavis_slice.rst).

What the sweep shows
--------------------

- The dip is shallow and grows far less than the capacitor. Four times the capacitor moves
  the worst tail minimum from -0.088 to -0.104 V, and with a quarter tail switch to -0.202 V.
  No slip in the sweep reaches the -0.35 V limit of the specification.
- The boost works by the charge that the capacitor draws from both latch nodes through the
  input pair once the tail has settled, not by the depth of the dip. The speed-up follows the
  capacitor, while the dip hardly moves.
- Speed-up per fF falls as the capacitor grows (2.24 % at 1 x, 1.08 % at 4 x). Runs before
  the 10:23 sweep with the same amplifier and other capacitors (react testbench by
  ``signoff sim signoff/tavis.toml react --corner ss_cold``, energy deck of this script at tt,
  2026-12-25, schematic) gave 27.1 % and 94.4 fJ at 2 x 2 um, and 29.5 % and 94.7 fJ at
  2.5 x 2 um, against 31.6 % and 95.1 fJ at 3 x 2 um. The plate charge replaces charge that the
  tail switch would otherwise take from the latch nodes, so the total hardly moves. We chose
  3 x 2 um, the smallest of these that gave 30 %.
- This single-sense choice is superseded by the second-sense sweep of the one-shot plate
  drive below (``make boost_sweep``, 2026-12-25 22:22 UTC, schematic).
- A quarter tail switch gives a deeper dip but a smaller speed-up against its own plain latch
  (34.5 against 36.4 %). The 1.68 um switch was kept.
- The planted four-times capacitor fault types the capacitor's length for the total in the
  amplifier and the drawing script. Its area is the sweep's 4 x, so the sweep's -0.104 V
  stands for it on the schematic; the README gives its extracted figure.

Second-sense sweep of the one-shot plate drive
----------------------------------------------

The third cut drives the plate with a one-shot. SAE goes through two inverters (c1, c2) to a
NAND2 whose other input, dl, is c1 through two long-channel inverters. The plate falls when c2
rises, after the tail switch has emptied the tail, and is pulled up again by the restore PMOS
when dl falls, while SAE is still high. The tail switch therefore still holds the tail when the
plate rises, and the plate no longer pumps the floating tail in precharge. The PMOS pair of the
latch is 1 x 0.15 um and the tail switch 3 um in both the boosted and the plain latch.

``make boost_sweep`` runs ``scripts/boost_sweep.py``. It writes a copy of the amplifier for
each point under ``build/boost_sweep``, builds each deck from the kit's corner files as the
sign-off decks are built, and runs ngspice two at a time, 50 runs in all:

- the react testbench at ss_cold (ss, -40 C, 1.62 V, high R and C). Both slices hang on one
  SAE net with the port's other 14 slices and 16 output-latch SAE gates, and the second of two
  reads is measured at a 40 mV and an 80 mV split. The plain latch takes the point's tail
  switch. The tail minimum at 1.62 V is taken from the second sense at 40 mV.
- the tail testbench at ss, -40 C, 1.98 V and at ff, -40 C, 1.98 V, both with high R and C
  (high MIM capacitance).
- the compare deck at tt, 1.8 V, 27 C with an 80 mV split, for the energy per sense of each
  slice over the second cycle (VDD pin and SAE pin) and the tail minimum at tt.

The column mux was at 1 um in these runs. Every figure below is from the schematic.

Results
~~~~~~~

Run of 2026-12-25 22:22 UTC, ``make boost_sweep``, schematic. All 50 runs finished.

.. list-table::
   :header-rows: 1

   * - Point
     - Change from the design
     - C at ss_cold (fF)
     - Boosted / plain, 40 mV (ps)
     - Speed-up, 40 mV (%)
     - Boosted / plain, 80 mV (ps)
     - Speed-up, 80 mV (%)
     - Speed-up, 80 mV, per fF (%)
     - Tail before SAE, boosted / plain (V)
     - tail_min ss_cold 1.62 V (V)
     - tail_min ss -40 C 1.98 V (V)
     - tail_min ff -40 C 1.98 V MIM high (V)
     - tail_min tt (V)
     - Energy per sense at tt, boosted / plain (fJ)
   * - design
     - as designed
     - 16.2
     - 231.9 / 280.6
     - 17.3
     - 171.0 / 201.7
     - 15.2
     - 0.94
     - 0.883 / 0.941
     - -0.111
     - -0.116
     - -0.121
     - -0.102
     - 247.0 / 78.0
   * - switch_2
     - XMT w=2
     - 16.2
     - 238.7 / 283.5
     - 15.8
     - 171.5 / 205.1
     - 16.4
     - 1.01
     - 0.880 / 0.940
     - -0.140
     - -0.153
     - -0.152
     - -0.128
     - 238.9 / 70.4
   * - switch_4
     - XMT w=4
     - 16.2
     - 229.8 / 278.7
     - 17.5
     - 173.7 / 200.0
     - 13.2
     - 0.81
     - 0.882 / 0.937
     - -0.092
     - -0.099
     - -0.098
     - -0.084
     - 254.9 / 85.1
   * - cap_1.5x1.5
     - XC1 w=1.5 l=1.5
     - 6.8
     - 257.5 / 280.4
     - 8.2
     - 184.3 / 201.7
     - 8.6
     - 1.27
     - 0.906 / 0.941
     - -0.078
     - -0.074
     - -0.076
     - -0.082
     - 218.5 / 78.0
   * - cap_2x1.5
     - XC1 w=2 l=1.5
     - 8.7
     - 251.6 / 280.4
     - 10.3
     - 180.5 / 201.7
     - 10.5
     - 1.20
     - 0.900 / 0.941
     - -0.089
     - -0.088
     - -0.091
     - -0.082
     - 224.6 / 78.0
   * - cap_3x1.5
     - XC1 l=1.5
     - 12.6
     - 240.9 / 280.6
     - 14.1
     - 174.8 / 201.7
     - 13.4
     - 1.06
     - 0.890 / 0.941
     - -0.101
     - -0.106
     - -0.111
     - -0.092
     - 236.3 / 78.0
   * - cap_3x3
     - XC1 l=3
     - 23.5
     - 216.9 / 280.7
     - 22.7
     - 166.1 / 201.7
     - 17.7
     - 0.75
     - 0.870 / 0.941
     - -0.122
     - -0.128
     - -0.133
     - -0.115
     - 267.9 / 78.0
   * - plate_half
     - XI3PA w=0.75, XI3PB w=0.5, XI3NA w=1.5, XI3NB w=1.5
     - 16.2
     - 234.9 / 280.4
     - 16.2
     - 173.4 / 201.7
     - 14.1
     - 0.87
     - 0.883 / 0.941
     - -0.063
     - -0.053
     - -0.060
     - -0.081
     - 211.1 / 78.0
   * - plate_double
     - XI3PA w=3, XI3PB w=2, XI3NA w=6, XI3NB w=6
     - 16.2
     - 226.1 / 280.7
     - 19.5
     - 173.7 / 201.6
     - 13.9
     - 0.85
     - 0.882 / 0.941
     - -0.145
     - -0.166
     - -0.178
     - -0.148
     - 315.2 / 78.0
   * - pulse_0.15
     - XD1P l=0.15, XD1N l=0.15, XD2P l=0.15, XD2N l=0.15
     - 16.2
     - 234.0 / 280.5
     - 16.6
     - 170.8 / 201.8
     - 15.3
     - 0.94
     - 0.883 / 0.941
     - -0.112
     - -0.116
     - -0.116
     - -0.103
     - 236.9 / 78.0
   * - pulse_0.5
     - XD1P l=0.5, XD1N l=0.5, XD2P l=0.5, XD2N l=0.5
     - 16.2
     - 229.9 / 280.7
     - 18.1
     - 171.7 / 201.7
     - 14.9
     - 0.92
     - 0.883 / 0.941
     - -0.110
     - -0.116
     - -0.118
     - -0.105
     - 254.7 / 78.0
   * - chain_minimum
     - XI1N w=0.42, XI2P w=0.84, XI3PB w=0.42, XI3NA w=1, XI3NB w=1
     - 16.2
     - 246.9 / 281.2
     - 12.2
     - 188.3 / 199.7
     - 5.7
     - 0.35
     - 0.881 / 0.937
     - -0.029
     - -0.058
     - -0.079
     - -0.080
     - 188.9 / 78.0

The design point has a 3 x 2 um capacitor, a 3 um tail switch, XI1N 1.5 um, XI2P 3 um, delay
inverters of 0.42 x 0.3 um, a 1.5 um hold PMOS, a 1 um restore PMOS and two 3 um series NMOS.
In the second sense at 40 mV its plate falls through half supply 131 ps after SAE and is back
above it 631 ps after SAE. Q of the output latch moves by at most 0.06 mV in the second sense,
so the restore while SAE is high does not disturb it.

What the second-sense sweep shows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The chain's speed decides most of the boost. The chain of the target netlist
  (chain_minimum) puts the plate edge 243 ps after SAE, when the plain latch has nearly
  resolved, and gives 5.7 % at 80 mV. With XI1N at 1.5 um, XI2P at 3 um and 3 um series NMOS
  the edge comes at 131 ps and the speed-up at 80 mV is 15.2 %.
- Speed-up per fF at the macro's split (80 mV) falls steadily as the capacitor grows, from
  1.27 %/fF at 1.5 x 1.5 um to 0.75 %/fF at 3 x 3 um, because the chain's energy and delay do
  not shrink with it. Per fJ of added sense energy the order reverses: 0.061 %/fJ at
  1.5 x 1.5 um, 0.090 at 3 x 2 um and 0.093 at 3 x 3 um. We keep 3 x 2 um, the largest
  speed-up per fF among the capacitors on that plateau, and the outline that the drawn slice
  already holds. The 3 x 3 um capacitor would give 22.7 % at 40 mV (the stretch row asks 20 %)
  for 21 fJ more a sense.
- A stronger plate stage (plate_double) deepens the dip to -0.178 V but is not faster at
  80 mV, and costs 68 fJ more. A weaker one (plate_half) loses one point.
- The pulse width hardly matters once it outlasts the reaction. A 0.15 um delay branch ends
  the pulse 476 ps after SAE and gives 15.3 % at 80 mV, and 0.5 um gives 14.9 %.
- A 2 um tail switch gives 16.4 % at 80 mV against its own slower plain latch, but the boosted
  latch is no faster (171.5 against 171.0 ps), and its dip reaches -0.153 V. A 4 um switch
  gives 13.2 %.
- Every tail minimum stays above -0.35 V. The deepest is -0.178 V (plate_double, ff, -40 C,
  1.98 V, high MIM capacitance). The design point reaches -0.121 V there and -0.102 V at tt,
  shallower than the -0.20 V aim at tt, and the deeper dips of the sweep brought no more
  speed-up at 80 mV.
- The boost costs far more energy than the 28 fJ a slice of the read energy budget. At tt the
  boosted slice takes 247.0 fJ a sense against 78.0 fJ for the plain slice. A metered copy of
  the design point's compare deck (same amplifier, run by hand at 22:30 UTC, schematic) puts
  134 fJ on the chain's supply, of which 61 fJ charge the plate, and 26 fJ more on the latch
  supply than the plain latch takes. With the chain of the target netlist the boosted slice
  still takes 111 fJ more than the plain one, so the chain is most of the boost's energy at
  every capacitor size of the sweep.

The tail testbench through sign-off at every corner at both supplies
(``signoff sim signoff/tavis.toml tail --schematic``, 2026-12-25 23:03 UTC, schematic, the
other 15 slices on SAE) gives these tail minima for the design point:

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_min at 1.62 V (V)
     - tail_min at 1.98 V (V)
   * - tt
     - -0.103
     - -0.113
   * - ss_cold
     - -0.109
     - -0.116
   * - ff_hot
     - -0.095
     - -0.109
   * - sf_cold
     - -0.111
     - -0.124
   * - fs_hot
     - -0.091
     - -0.099

