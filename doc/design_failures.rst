Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix.
Figures are from schematic simulations unless a note says otherwise.

Boost without effect
--------------------

The first sense amplifier had a minimum MIM capacitor (1 x 1 um, 2.65 fF) and a chain of
small inverters. At ss_cold its plate fell 156 ps after SAE, when the latch split was
already 0.59 V, and the tail never went below ground after SAE. The boosted latch was
1.5 % faster than the plain one (react bench at ss_cold).

- Cause: 2.65 fF against about 25 fF of tail, so the coupled step was a few tens of mV, and
  the tail switch drained it while it arrived. The edge was also too late to matter.
- Fix: a 5 x 5 um capacitor (about 53 fF) and a resized chain whose last NMOS (10 um) gives a
  plate edge of about 50 ps, 130 ps after SAE at ss_cold. The tail now dips to about -0.2 V
  and the react bench gives 12.3 % at ss_cold.

An early boost edge helps less
------------------------------

Chains that put the plate edge 90 to 105 ps after SAE (latch split 0.15 to 0.2 V) gave only
3 to 9 % against 11 to 14 % for an edge near 130 ps.

- Cause: an early dip mostly speeds the common-mode fall of both latch nodes, and the tail
  switch has restored the tail before regeneration starts.
- Fix: the chain is timed for a latch split of 0.3 to 0.5 V at the plate edge.

Tail pumped above VDD
---------------------

With a 0.42 um PMOS in the last chain stage the plate rose late, during precharge, while the
tail floated. In the two-cycle tail bench the tail stood at 2.02 V before the second SAE at
tt, 1.8 V, and the plate sagged about 0.4 V while the tail was pulled down.

- Cause: the plate's rising edge was slower than the precharge phase, so its charge landed on
  a floating tail.
- Fix: a 1.5 um PMOS in the last stage. The tail before the second SAE is now 1.59 V at tt,
  1.8 V and 1.72 V at ss_cold, 1.98 V.

Tail dip does not scale with the capacitor
------------------------------------------

This one is open. A four times larger capacitor (10 x 10 um) moves the worst tail minimum only
from -0.231 V to -0.285 V (ss_cold, 1.98 V; tail bench at all five corners on a copy of the
project, `signoff sim`, 2026-12-25, schematic), so the planted fault of that slip stays above
the -0.35 V limit and tail_min can't catch it.

- Cause: the tail switch conducts in reverse and clamps the tail, and the charge that the
  plate couples in is limited by the last stage's drive. Variants with a 3 um tail switch or a
  14 um last stage stayed above -0.35 V as well (worst -0.31 V).
- Next step: make the dip capacitor-limited (a weaker or delayed tail switch, at the cost of
  the plain latch's speed), or plant a slip that tail_min does see.

Sense and boost energy
----------------------

The latch input pair (two 2 x 0.5 um fingers a side) makes each latch node about 30 fF, and
the 53 fF boost capacitor is swung every read. Our harness at tt, 1.8 V gives 277 fJ per
amplifier plus 30 fJ of SAE gate, about 4.9 pJ for 16 amplifiers, against 1.0 pJ in the
energy budget. The first design took 149 fJ plus 25 fJ.

The whole macro then read 10.40 pJ per port A read and 10.46 pJ per port B read at tt, 1.8 V
(read bench in the CI run of 2026-12-25, schematic), against the 4 pJ limit and the 3.0 pJ
budget; this is open and listed as pending. The bitline split at SAE is also 763 mV at tt
against the 250 mV aim, so the bitlines swing three times further than planned. A copy of
that tt read deck with each block type of port A on its own zero-volt source gave, for one
lone port A read (60 to 70 ns, schematic): column slices 5.59 pJ, timer 2.47 pJ, output
latches 1.31 pJ, row decoder 0.64 pJ, registers 0.59 pJ, write drivers 0. The slice share
holds the boost capacitor (53 fF swung rail to rail, about 0.17 pJ an amplifier), the latch
nodes and the bitline restore; the timer share is the gate load of its SAE, precharge and
clock nets.

- Cause: offset sizing and boost charge were chosen before the energy budget was checked, and
  the SAE chain after the dummy wordline is slower than its aim.
- Next step: smaller latch nodes (shorter input devices with the same area through wider
  fingers), a capacitor sized for the dip that the read actually needs, and an earlier SAE
  for a split near 250 mV.

Bench that never ran
--------------------

The first tail bench stopped with "unknown subckt tavis_slice" and set its own supply
parameter, so it had never produced a figure.

- Cause: the deck relied on the configuration for the slice, which lists leaves only.
- Fix: the deck includes the slice netlist and takes its supply from the corner. It now
  checks that both sense cycles resolve the right way and exits non-zero otherwise.

Collision writes dropped from the reference model
-------------------------------------------------

The memory model stored an unknown value when a write met a read of the same word on the
other port. Every later check of that word was dropped, so a failed write there would never
be counted.

- Cause: the model treated the collision as corrupting the stored word. Only the read data
  is undefined, and the write must complete.
- Fix: the model stores the written data and leaves only that read unchecked. A test covers it.

Macro cut off from its supply
-----------------------------

The first macro runs at tt ended with every bitline near 0.2 V, the cell nodes near 0.37 V,
SAE never rising and no current in the macro's supply source; a 30-minute read run timed out
while still in its operating point.

- Cause: ngspice replaces a node name that stands at position 100 or later of a subcircuit
  instance line by a parameter expression when the name matches a parameter. The array
  instance (146 nodes) and each port instance (114 nodes) ended with VDD, which matched the
  deck's vdd parameter, so the cells and the port blocks hung on a node called {vdd} that
  nothing drove. A 150-node test subcircuit shows the same; moving its supplies to the front
  of the pin list cures it.
- Fix: the generators put VDD and VSS first in the pin lists of tavis_array and tavis_port
  and in their instances.

Macro too slow to simulate
--------------------------

With the default sparse solver, a 20 ps step and an operating point, a 10-cycle read did not
finish in 30 minutes at tt.

- Cause: the operating point of 6,400 transistors with floating latches takes minutes and
  the sparse solver is about half as fast as KLU on this matrix.
- Fix: the macro benches use KLU, start from the .ic states with uic (the first cycle resets
  the registers) and a 100 ps output step, which bounds the internal step; the solver still
  shortens it at every edge. The 10-cycle read takes 3.6 CPU minutes at tt.

Traffic writes that could hide a data-input swap
------------------------------------------------

Replaying the traffic program through a reference memory with two data inputs of one port
swapped showed that a swap of DA3 with DA12 (or DB3 with DB12) changed no checked read: each
port wrote only three words, and in all three those two bits were equal.

- Cause: three words give only eight 3-bit column codes for sixteen bit positions, so some
  positions could not be told apart whatever the data.
- Fix: each port now writes four words whose bit columns are all sixteen 4-bit codes, and
  every written word is read back; tests/test_bench_programs.py replays every pair of address
  lines and data inputs or outputs of either port.

Sense trigger through the SAE latch
-----------------------------------

The first version of the freeze took the dummy wordline through the old NAND3 (DWL, read,
CLKI) and the set-reset latch, and turned the mux off through WLEN and the select gates. In a
read at ss_cold (read bench, `signoff sim signoff/tavis.toml read --corner ss_cold`,
2026-12-25, schematic) the trigger fell 0.26 ns after the wordline, the select rose 0.38 ns
after it, and the latch nodes had split 340 to 435 mV at SAE.

- Cause: a three-high stack, a latch node loaded by every freeze gate and two more gates stood
  between DWL and the select drivers.
- Fix: two NAND2 gates on DWL and the read signal drive WLOFF_N and the pull-ups of the select
  drivers directly, and the latch only holds SAE. Both gates stay low until WLEN has dropped
  DWL, and by then the predecode and the select gates are closed. In the same bench the
  trigger now falls 0.07 to 0.11 ns and the select rises 0.17 to 0.21 ns after the wordline.

Slow wordline-off through a shared footer
-----------------------------------------

The first wordline-off input was one footer transistor under all eight row gates, with a third
pull-up on each gate output. In a bench of the timer and row decoder with a row's access gates
and wire on every wordline (ngspice, ss_cold, 2026-12-25, schematic) the selected wordline fell
392 ps after WLOFF_N, and the bitlines went on falling meanwhile.

- Cause: with the footer off the pull-up also charged the footer node and the stack nodes of
  every row whose predecode input was high (they rose to 0.63 V), and it only began once
  WLOFF_N was a threshold below VDD.
- Fix: the WLOFF_N device sits at the top of each row gate's stack, so the pull-up lifts the
  gate output alone. The wordline now falls 217 ps after WLOFF_N at ss_cold and 154 ps at tt
  in the same bench.

Frozen split wider than its window
----------------------------------

This one is open. With the freeze, the latch-node split at SAE over the twelve reads of the
read bench (both ports, rows 0 and 7, both polarities, same-row reads) spans the ranges below
(read bench, `signoff sim`, one run per corner, 2026-12-25, schematic). The aim is 100 to
250 mV at every corner. The least split of every corner is inside it, and the largest is
above it at every corner but fs_hot.

======== =========================== =======================
corner   latch-node split, mV        bitline split, mV
======== =========================== =======================
tt       164 to 285                  1144 to 1531
ss_cold  126 to 282                  993 to 1353
sf_cold  202 to 274                  1258 to 1525
ff_hot   212 to 324                  1168 to 1659
fs_hot   147 to 208                  672 to 988
======== =========================== =======================

- Cause: the split at the latch nodes grows about 4 mV/ps when the mux turns off, and the
  selected wordline's 50 % point moves by up to 30 ps against the dummy's from read to read
  (10 to 40 ps behind it at ss_cold). Reads of a zero (the odd words of the bench) also split
  about 60 mV more than reads of a one at the same timing. The spread between corners is
  smaller than the spread between reads at one corner.
- Next step: the replica bitline column, which times the freeze from a bitline that falls with
  the cell current of the same row.

Bitlines not frozen near 250 mV
-------------------------------

This one is open. The wordline falls 150 to 160 ps after the trigger at tt, and by SAE the
falling bitline has dropped 1.1 to 1.5 V (read bench at tt, 2026-12-25, schematic), against an
aim of 350 mV at most.

- Cause: a cell discharges its bitline at about 5 mV/ps at tt, so 250 mV is reached about 50 ps
  after the wordline's 50 % point, before the dummy wordline can even trip its gates. The
  wordline-off path (trigger gate, row gate pull-up, driver) takes three gates after that.
- Next step: the bitline energy stays near 1 pJ per read with this cell (32 bitlines of
  14 fF restored by about 1.3 V at 1.8 V), so it must be found elsewhere in the budget or
  the read current lowered.
