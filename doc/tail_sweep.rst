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
The lean boost of the next section replaced this chain.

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


PMOS pair and a lean boost
--------------------------

Two things were left open by the second-sense sweep. The offset sigma over 200 seeds was
8.01 mV with the 1 x 0.15 um PMOS pair, and the boost added 169 fJ a sense a slice at tt,
against about 28 fJ in the read energy budget. We first tried longer PMOS pairs for offset
margin, then scaled the chain and the capacitor down for the least added energy that keeps
10 % at 80 mV, the macro's least latch-node split.

``make boost_lean`` runs the same script with ``--set lean`` under ``build/boost_lean``, with
the benches of the second-sense sweep (48 runs, 2026-12-25 23:32 UTC, schematic, column mux at
1 um). A PMOS pair point changes the pair in both latches. Three more points came from
``scripts/boost_sweep.py --set lean --only none --out build/boost_lean2 --point NAME JSON``
(12 runs, 23:38 UTC, schematic). The offsets are from ``signoff sim signoff/tavis.toml offset
--samples 200 --schematic --corner tt -j 2`` with the design chain of the second-sense sweep
(23:12 UTC for 1 x 0.3 um, 23:22 UTC for 0.42 x 0.3 um, 22:53 UTC for 1 x 0.15 um). The
means were taken from the offset_mv lines of the sample logs.

PMOS pair
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - PMOS pair (um)
     - offset sigma / mean, 200 seeds (mV)
     - boosted / plain at 40 mV (ps)
     - speed-up 40 mV (%)
     - boosted / plain at 80 mV (ps)
     - speed-up 80 mV (%)
   * - 1 x 0.15
     - 8.01 / 0.10
     - 231.9 / 280.6
     - 17.3
     - 171.0 / 201.7
     - 15.2
   * - 1 x 0.3
     - 8.28 / 0.04
     - 281.7 / 346.0
     - 18.6
     - 183.3 / 226.8
     - 19.1
   * - 0.84 x 0.3
     - not run
     - 282.4 / 350.9
     - 19.5
     - 181.8 / 226.9
     - 19.9
   * - 0.42 x 0.3
     - 8.41 / 0.01
     - 278.1 / 359.1
     - 22.6
     - 177.0 / 225.6
     - 21.5

A longer pair gives more offset, not less, with the same seeds. It regenerates more slowly, so
the input pair's mismatch acts for longer, and it makes both latches slower even where the
boost's share grows. We keep 1 x 0.15 um, which is the fastest pair and has the least sigma of
the three. The 0.84 x 0.3 um pair was not run over 200 seeds, as the other two bracket it. The
offset margin has to come from elsewhere (doc/design_failures.rst, "Offset margin not found in
the PMOS pair").

Lean boost
~~~~~~~~~~

The chain points scale XI1N, XI2P, XI3PA, XI3PB, XI3NA and XI3NB together from the
second-sense design (1.5, 3, 1.5, 1, 3 and 3 um). Half is 0.75, 1.5, 0.75, 0.5, 1.5 and
1.5 um, 0.4 is 0.6, 1.2, 0.6, 0.42, 1.2 and 1.2 um, and a third is 0.5, 1, 0.5, 0.42, 1 and
1 um. A short pulse sets the delay branch to 0.15 um channels. Energy is per sense at tt,
second read, 80 mV. The speed-ups are at ss_cold, second of two reads, one SAE net.

.. list-table::
   :header-rows: 1

   * - Point
     - C (fF, high)
     - energy boosted / plain (fJ)
     - added (fJ)
     - speed-up 40 / 80 mV (%)
     - 80 mV per added fJ (%)
     - tail_min ss 1.98 V (V)
   * - second-sense design
     - 16.2
     - 247.0 / 78.0
     - 169.0
     - 17.3 / 15.2
     - 0.090
     - -0.116
   * - chain half
     - 16.2
     - 198.3 / 78.0
     - 120.3
     - 17.2 / 11.0
     - 0.091
     - -0.058
   * - chain half, short pulse
     - 16.2
     - 177.8 / 78.0
     - 99.8
     - 16.0 / 12.0
     - 0.120
     - -0.055
   * - chain half, short pulse, XI3PB 0.42 um
     - 16.2
     - 177.3 / 78.0
     - 99.3
     - 16.0 / 12.0
     - 0.121
     - -0.055
   * - chain half, short pulse, 3 x 1.5 um
     - 12.6
     - 171.8 / 78.0
     - 93.8
     - 13.8 / 10.7
     - 0.114
     - -0.054
   * - chain 0.4, short pulse (chosen)
     - 16.2
     - 165.0 / 78.0
     - 87.0
     - 14.5 / 10.4
     - 0.120
     - -0.057
   * - chain third, short pulse
     - 16.2
     - 156.8 / 78.0
     - 78.8
     - 13.3 / 9.1
     - 0.115
     - -0.060
   * - chain half, 3 x 1.5 um
     - 12.6
     - 188.3 / 78.0
     - 110.3
     - 14.8 / 9.8
     - 0.089
     - -0.054
   * - chain half, 2 x 1.5 um
     - 8.7
     - 177.3 / 78.0
     - 99.3
     - 11.6 / 8.3
     - 0.084
     - -0.056
   * - chain third
     - 16.2
     - 180.4 / 78.0
     - 102.4
     - 14.2 / 8.3
     - 0.081
     - -0.056
   * - chain third, 3 x 1.5 um
     - 12.6
     - 171.4 / 78.0
     - 93.4
     - 12.5 / 6.9
     - 0.074
     - -0.057

- The 0.3 um delay branch cost about 20 fJ a sense more than a 0.15 um one. Its channels carry
  twice the gate area, and its slow edge leaves both devices of the next stage on for longer
  (we did not meter the two parts). With 0.15 um channels the pulse still outlasts the
  reaction (plate low from 151 to 441 ps after SAE at ss_cold against a 240 ps reaction at
  40 mV), and the speed-up at 80 mV rises.
- Shrinking the capacitor saves less than shrinking the chain, and loses speed-up faster.
- The least added energy that keeps 10 % at 80 mV is the 0.4 chain with the short pulse and
  the 3 x 2 um capacitor, 87.0 fJ added a sense. It is below 120 fJ but still three times the
  28 fJ of the budget, so the boost costs about 1.4 pJ a read at 16 slices. The 10.4 % leaves
  little margin at ss_cold.

The chosen amplifier was then run on its own. The react bench gives 14.5 % at 40 mV and
10.4 % at 80 mV at ss_cold (240.1 against 280.9 ps and 179.3 against 200.1 ps), and 5.6 % and
6.7 % at tt (``signoff sim signoff/tavis.toml react --corner ss_cold --schematic`` and
``--corner tt``, 2026-12-25 23:40 UTC, schematic). Before the second SAE the tail stands at
0.881 V boosted against 0.937 V plain at ss_cold and 1.128 against 1.196 V at tt. Q of the
output latch moves by at most 0.09 mV. The offset sigma over 40 seeds is 7.35 mV, mean
-0.41 mV, and over 200 seeds 8.05 mV, mean 0.12 mV (``signoff sim signoff/tavis.toml offset
--samples 40`` and ``--samples 200``, ``--schematic --corner tt -j 2``, 23:42 and 23:45 UTC),
so the 200-seed margin is still missing. The tail testbench at every corner (``signoff sim signoff/tavis.toml tail
--schematic -j 2``, 23:41 UTC) gives these minima:

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_min at 1.62 V (V)
     - tail_min at 1.98 V (V)
   * - tt
     - -0.054
     - -0.078
   * - ss_cold
     - -0.050
     - -0.057
   * - ff_hot
     - -0.056
     - -0.072
   * - sf_cold
     - -0.057
     - -0.075
   * - fs_hot
     - -0.050
     - -0.072

The dip is now well short of the -0.20 V aim at tt. A deeper dip came only with the stronger
chains, which cost the energy that this point saves.
