Tavis datasheet
===============

Tavis is a 16-word by 16-bit true dual-port register file for SKY130 with the 1.8 V devices.
Ports A and B each have their own clock, enable, write enable, address, data in and data out,
and either port can read or write any word in every cycle. The array holds 8 rows of 32
columns of 8T cells, two words a row, and each port reads through 16 latch sense amplifiers
whose tail a cap_mim_m3_1 capacitor pulls below ground just after sense enable.

Note that this sheet still describes the second cut of the read path (three-inverter plate
chain, 1.5 um mux, one drawn slice for both ports). The third cut (one-shot plate drive,
wordline freeze, a drawn slice for each port) is described in README.md, doc/compare.rst
and doc/tavis_slice.rst, and its sheet is listed as open in signoff/pending. The three
curves below were redrawn from the third cut's runs, as their captions say, so they no longer
match the second cut's figures in the text.

Every figure below names the run that made it and the netlist it was taken on:

- *extracted*: the drawn column slice, extracted by signoff, in all 32 slice positions of the
  macro, with the rest of the macro from its schematic and the port registers as the kit's
  standard-cell transistors;
- *schematic*: every block from its schematic with estimated wire loads;
- *model*: the real-number SystemVerilog model (rtl/tavis_model.sv).

The runs are:

- *CI run*: ``.ci/run`` on a clean clone with an empty HOME, at commit f124f0a on
  2026-12-25, whose ``make test`` (2312 s) runs ``signoff run`` on signoff/tavis.toml,
  signoff/tavis_slice.toml and signoff/tavis_slice_plain.toml;
- *compare run*: ``make compare`` on 2026-12-25 at 18:49 UTC (doc/compare.rst);
- *react run*: ``signoff sim signoff/tavis.toml react --corner ss_cold`` and ``--corner tt``
  on 2026-12-25 at 15:55 UTC;
- *energy run*: ``make energy`` on 2026-12-25, started at 16:04 UTC, a copy of the read bench with
  lone writes added and a zero-volt meter on each block type.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLKA, CLKB
     - input
     - Port clock. A cycle starts on the rising edge, and the port precharges while its clock is low.
   * - ENA, ENB
     - input
     - Port enable, sampled at the rising edge. A port with EN low does nothing in that cycle.
   * - WEA, WEB
     - input
     - 1 writes, 0 reads, sampled at the rising edge.
   * - AA[3:0], AB[3:0]
     - input
     - Word address, sampled at the rising edge.
   * - DA[15:0], DB[15:0]
     - input
     - Write data, sampled at the rising edge of a write cycle only.
   * - QA[15:0], QB[15:0]
     - output
     - Read data. Q changes only on a read of its port and holds through writes and idle cycles.
   * - RST_N
     - input
     - Asynchronous reset of both ports' registers, active low. It clears QA and QB. Assert it
       once after power-up, before the first enabled cycle.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V.

Bit i of word w is stored in row w >> 1, column 2i + (w & 1).

Operation
---------

Each port works on its own clock. The rising edge loads EN, WE and A into the port registers,
and D on a write, and releases precharge. A replica register on the same clock starts the
wordline once the registered address has settled. On a read the selected wordline and a dummy
wordline rise together. The dummy wordline turns the column mux and the wordline off, which
freezes the split on the latch nodes, and then fires sense enable (SAE). The latch resolves,
and the output latch takes the result to Q. On a write the mux stays off, and the write
drivers pull one bitline of each selected column low while the wordline is high. While the
clock is low the bitlines and latch nodes are precharged.

::

                 ____________________                      ______________
    CLK    _____|                    |____________________|
                 <-- setup --><-- hold -->
    EN WE A  ====X===== stable ===========X==========================
    D (write)====X===== stable ===========X==========================
                 |<----- access ---->|
    Q (read) ====================X========== new word, held =========
                 | precharge off     | precharge on (clock low)

The high phase holds the evaluation and the low phase the precharge, so the clock must be
high for at least the access time and low long enough to restore the bitlines. Every bench
runs a 100 MHz clock with a 5 ns high phase.

Timing
------

Read access is the time from the rising clock edge at its pin (50 %) to the last Q bit at half
supply, with each Q driving a dfxtp_1 D pin (a gate load of the pin's Liberty capacitance) and
5 fF of wire. A heavier load on Q adds to the access time. The figures are for the slowest of
the reads in the read bench (rows 0 and 7, both polarities, the far columns, one row on both
ports, and each port alone). The limit is 3.5 ns at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Access A (ns)
     - Access B (ns)
   * - tt
     - tt, 1.8 V, 27 C
     - 1.741
     - 1.747
   * - ss_cold
     - ss, 1.62 V, -40 C, high R and C
     - 2.660
     - 2.661
   * - ff_hot
     - ff, 1.98 V, 125 C, low R and C
     - 1.370
     - 1.369
   * - sf_cold
     - sf, 1.62 V, -40 C, high R and C
     - 2.294
     - 2.295
   * - fs_hot
     - fs, 1.62 V, 125 C, low R and C
     - 2.198
     - 2.208

All figures are from the CI run, read bench, extracted. The read bench limits ngspice's time
step to 100 ps. A read of the same kind at tt takes 1.687 ns at a 20 ps step and 1.735 ns at
50 ps (model bench, doc/model.rst), so the read bench's figures carry up to about 50 ps of
numerical delay on the slow side.

.. image:: access_corners.png

The slowest read at ss_cold splits as follows (CI run, read bench, extracted):
clock pin to the internal clock 0.164 ns, replica register, predecode copy and margin to WLEN
1.154 ns, WLEN to wordline 0.378 ns, wordline to the sense trigger 0.067 ns, trigger to SAE
0.254 ns, and SAE to Q 0.644 ns.

Setup and hold at the input pins are not characterised. Every transistor bench changes EN, WE,
A and D 1 ns after the falling clock edge, 4 ns ahead of the rising edge, and holds them for
6 ns after it, through buffers with 100 ps edges, and those are the margins that the benches
show to work. The port registers' own setup and hold against the flow's clock tree are in
"Port registers and their flow". The clock must stay high for at least the access time at the
corner, and the benches hold it high for 5 ns and low for 5 ns.

Energy
------

Energy is taken from the supply of the macro over one cycle, from clock edge to clock edge, with
the other port's clock stopped, at tt, 1.8 V, 27 C.

.. list-table::
   :header-rows: 1

   * - Operation
     - Port A (pJ)
     - Port B (pJ)
     - Run, netlist
   * - Read
     - 6.553
     - 6.559
     - CI run, read bench, extracted
   * - Read
     - 5.259
     - 5.273
     - energy run, schematic
   * - Write, every bit flipping
     - 4.566
     - 4.542
     - energy run, schematic

The specification allows 4 pJ per read, so the read energy misses its limit. All 32 bitlines
of the open row fall about 1 V in every read, because a cell empties its bitline at about
5 mV/ps and the wordline closes about 180 ps after it opens. The extracted slices add about
1.3 pJ to a read through their wiring. A write of port A divides as follows (energy run,
schematic): registers 0.950, timer 0.983, row decoder 0.807, slices 1.368 (the precharge that
restores the written bitlines), write drivers 0.044 and cell array 0.412 pJ.

Corners
-------

Every row of the specification at each corner (CI run). Access, split and the pattern
errors are taken on the macro with the extracted slices, the tail minimum on the extracted
slice, the read margin on the cell's schematic and the model error against the macro.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Access A (ns)
     - at most 3.5
     - 1.741
     - 2.660
     - 1.370
     - 2.294
     - 2.198
   * - Access B (ns)
     - at most 3.5
     - 1.747
     - 2.661
     - 1.369
     - 2.295
     - 2.208
   * - Bitline split at SAE, least (mV)
     - at least 60
     - 699.8
     - 644.4
     - 624.4
     - 818.8
     - 458.8
   * - Checkerboard, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Inverse checkerboard, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Tail minimum, 1.62 / 1.98 V (V)
     - no lower than -0.35
     - -0.0495 / -0.0783
     - -0.0444 / -0.0697
     - -0.0497 / -0.0728
     - -0.0490 / -0.0737
     - -0.0396 / -0.0668
   * - Read margin, least of 20 samples (mV)
     - at least 120
     - 357.1
     - 366.3
     - 309.6
     - 281.9
     - 372.0
   * - Model access error (%)
     - at most 10
     - 2.17
     - 2.75
     - 1.41
     - 3.97
     - 0.63

The checkerboard figures are for cells without mismatch; at fs_hot, writes fail in some cells
with mismatch.

Sense amplifier, cell and tail
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Samples, run, netlist
   * - Sense offset sigma, boosted slice
     - at most 8 mV
     - 7.64 mV (mean 3.62 mV)
     - 40 seeded samples at tt, CI run, offset bench, extracted
   * - Sense offset sigma, plain slice
     - at most 8 mV (own row)
     - 6.60 mV (mean -0.65 mV)
     - 40 seeded samples at tt, CI run of signoff/tavis_slice_plain.toml, extracted
   * - Latch tail minimum, macro configuration
     - no lower than -0.35 V
     - -0.0783 V (tt, 1.98 V)
     - 10 runs, every corner at 1.62 and 1.98 V, CI run, tail bench, extracted, the other 15 slices on SAE
   * - Latch tail minimum, slice configuration
     - no lower than -0.35 V
     - -0.0750 V (tt, 1.98 V)
     - 10 runs as above, CI run of signoff/tavis_slice.toml, extracted
   * - Cell read noise margin, both wordlines high
     - at least 120 mV
     - 281.9 mV (sf_cold, sample 18)
     - 20 seeded samples at each of the five corners, 100 in all, CI run, rnm bench, schematic
   * - Bitline split at SAE
     - at least 60 mV
     - 458.8 mV (fs_hot)
     - every read of the read bench at each corner, CI run, extracted

Over 200 seeds at tt the offset sigma is 6.46 mV on the extracted slice and 7.24 mV on the
schematic (``signoff sim signoff/tavis.toml offset --samples 200``, 2026-12-25). The sense
amplifiers have no trim.

Boosted and plain amplifier
---------------------------

The boosted amplifier is compared with the same latch and tail switch without the capacitor and
its chain (tavis_slice_plain), both drawn and extracted, at ss_cold and tt. Reaction is the time
from SAE at half supply to a latch-node split of half supply. A read in the macro starts from
the tail that the last precharge left, so the figures are those of the second of two reads with
the 5 ns low phase of 100 MHz between them (compare run, extracted). doc/compare.rst has the
deck, the first-read figures and the energy shares.

.. list-table::
   :header-rows: 1

   * - Latch-node split (mV)
     - ss_cold boosted / plain (ps)
     - ss_cold speed-up (%)
     - tt boosted / plain (ps)
     - tt speed-up (%)
   * - 20
     - 626.9 / 664.3
     - 5.6
     - 476.0 / 519.9
     - 8.4
   * - 40
     - 405.0 / 420.7
     - 3.7
     - 344.8 / 385.8
     - 10.6
   * - 80
     - 280.8 / 260.0
     - -8.0
     - 232.9 / 267.5
     - 12.9
   * - 160
     - 205.4 / 166.8
     - -23.1
     - 163.2 / 173.3
     - 5.8

.. image:: reaction_split.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Boosted
     - Plain
     - Run, netlist
   * - Offset sigma, 40 samples at tt (mV)
     - 7.64
     - 6.60
     - CI run, offset and offset_plain benches, extracted
   * - Energy per sense at 40 mV, ss_cold (fJ)
     - 127.4
     - 77.6
     - compare run, extracted
   * - Energy per sense at 40 mV, tt (fJ)
     - 159.4
     - 101.9
     - compare run, extracted
   * - Slice area (um2)
     - 209.76 (9.2 x 22.8 um)
     - 209.76 as drawn, about 154 without the unused bottom rows
     - compare run, KLayout on the GDS of ``make layout``

The stretch row asks for the boosted latch to react at least 20 % faster than the plain one at
40 mV and ss_cold. It is missed: 3.7 % in the react run and in the CI run. At ss_cold the capacitor loads the tail,
so the tail switch takes 119 ps to bring the tail below 0.1 V against 73 ps without it, and the
chain's plate edge comes 214 ps after SAE, when the plain latch has already resolved a 160 mV
split. At tt the boost gains 6 to 13 %. The capacitor costs about 60 % more energy per sense and
the area of the capacitor and chain, about 55 um2 a slice.

.. image:: tail_waveform.png

Model
-----

rtl/tavis_model.sv is a real-number SystemVerilog model of the macro for Icarus. It registers
both ports through rtl/tavis_ctrl.sv, holds the words, and computes the read access from the
read path's equations: the bitline split ``I_CELL t / C_BL`` behind the wordline, the latch node
trailing it through the mux, the reaction ``T_CM + TAU ln(VDD / 2 / split)`` and the sum of the
timer, driver, reaction and output delays. It also gives the tail dip of the boost. Its
parameters come from block benches that the model bench runs at the same corner, and its
access is held against one read of each port on the transistor macro. doc/model.rst has the
equations, the source of each parameter and the fit of the tail conductance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Macro access A / B (ns)
     - Error (%)
     - Model tail dip (V)
     - Block-bench tail dip (V)
   * - tt
     - 1.700
     - 1.735 / 1.738
     - 2.17
     - -0.0263
     - -0.0574
   * - ss_cold
     - 2.516
     - 2.584 / 2.587
     - 2.75
     - -0.0162
     - -0.0631
   * - ff_hot
     - 1.333
     - 1.351 / 1.352
     - 1.41
     - -0.0365
     - -0.0425
   * - sf_cold
     - 2.176
     - 2.263 / 2.266
     - 3.97
     - -0.0167
     - -0.0542
   * - fs_hot
     - 2.127
     - 2.138 / 2.140
     - 0.63
     - -0.0241
     - -0.0493

The specification allows 10 % between model and transistors at each corner. All figures are
from the CI run's model bench: the model, and one read of both ports on the macro with the
extracted slices and a 50 ps time step. The model is fast by 11 to 90 ps, all of it between SAE
and Q, partly because the column of the macro splits less than the block bench's column. Its tail dip
is a quarter to nine tenths of the slice's, because the transistors restore a deeper tail harder
than the equation allows. The dip is printed and judged by no row.

Model reaction against latch-node split, model / slice bench's transistor figure (CI run, model
bench). The transistor splits reach the latch nodes 4 to 5 % above the nominal ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 mV (ps)
     - 40 mV (ps)
     - 80 mV (ps)
     - 160 mV (ps)
   * - tt
     - 415.4 / 415.6
     - 371.1 / 367.4
     - 326.8 / 322.1
     - 282.5 / 283.8
   * - ss_cold
     - 757.9 / 790.3
     - 637.9 / 587.0
     - 517.9 / 485.5
     - 397.9 / 425.2

The two planted circuit faults move the model: the capacitor at four times its area deepens the
model's tail dip from -0.026 to -0.080 V at tt, and the cell pull-down at the access width
lowers the cell current from 141.8 to 100.2 uA and the model's split from 166 to 142 mV at tt
(fault runs of the CI run). The model follows the patched netlists, so its access error stays
below 3.5 % at every corner in both, and neither fault is caught by the model row.

Port registers and their flow
-----------------------------

Each port's registers (rtl/tavis_ctrl.sv: EN, WE, A and D with asynchronous reset, the replica
register and its falling-edge reference, and a kit clock gate in front of the D registers) are
synthesised into kit standard cells. In the transistor benches that netlist is clocked straight
from the timer's internal clock CLKI. The same RTL goes through the kit's stock OpenROAD flow
(``flow/run.sh``) at a 10 ns period, the 100 MHz bench clock, with the slow (ss, 1.60 V, -40 C)
and fast (ff, 1.95 V, 100 C) Liberty corners and a 5 % derate. The output budgets come from the
macro: the read outputs (A, EN, WE and the replica register) must settle within 1.067 ns of
CLKI at the slow corner, which is their arrival in the transistor read at ss_cold plus the
access margin to 3.5 ns less 0.2 ns kept for unextracted wiring, and D within 4.147 ns, the
high phase less the time a write needs at sf_cold. Only the gated D clock gets a tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack (ns)
     - 0.0125
     - 0.6380
   * - Hold slack (ns)
     - 0.5545
     - 0.1195
   * - Detailed-route violations
     - 0
     - 0 (one route serves both)

All from the CI run, flow bench: the routed block timed with the kit's Liberty and the route's
own parasitics. The read outputs close with little to spare at the slow corner,
because the slow Liberty gives the register 0.95 ns from clock to output where the transistor
read at ss_cold takes 0.43 ns.

The logic testbench around the model and tavis_ctrl covers writes and reads of all 16 words on
both ports, both ports on one row, reads beside writes of the other port, idle cycles, a reset
between cycles and one during a read, and the two clocks at different periods, and it checks
the port registers against what each edge sampled. It reported 0 failures, and the reset test
0 unknown outputs after reset (CI run, logic bench, Icarus).

Area
----

The column slice is drawn, and its area is measured. The rest of the macro is not drawn, so its
area is an estimate:

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Area (um2)
   * - Array, 8 x 32 cells
     - cell footprint of 4.6 x 3.0 um taken for the plan, 147.2 x 24.0 um
     - 3,533
   * - 32 column slices
     - drawn slice, 9.2 x 22.8 um (LVS figure of the CI run)
     - 6,712
   * - Port registers, two tavis_ctrl
     - standard-cell area from Yosys (``make ctrl``), 689.4 um2 a port, before placement
     - 1,379
   * - Row decoders, timers, write drivers and output latches
     - 700 transistors a port (116 in tavis_rowdec, 120 in tavis_timer, 6 in each of 32 tavis_write and 17 in each of 16 tavis_dout, counted in spice/), at the drawn slice's 8.1 um2 a device (26 devices and the capacitor in 209.76 um2)
     - 11,300
   * - Macro
     - sum, before any routing channel
     - about 22,900

The array and slices, the parts whose size is known best, take 10,245 um2.

Limits of use
-------------

- Writes of one word on both ports in one cycle leave that word undefined.
- A read of the word that the other port writes in the same cycle returns undefined data. The
  write still completes.
- At fs, 1.62 V, 125 C, a write can fail in a cell whose mismatch weakens it. The other bitline
  of the written column floats during a write and is discharged through the cell, so the node
  being written low can settle above the trip point of the other inverter.
- The sense amplifiers have no trim, so the offset figures below are untrimmed.
- Supply 1.62 to 1.98 V and temperature -40 to 125 C, the range of the corner set.
