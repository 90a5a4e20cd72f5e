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

Output latch energy and SAE load
--------------------------------

The first output latch took 1.31 pJ of a lone port A read, against 0.6 pJ in the budget for
all 16 bits with every Q toggling. Each bit put 2.1 um of NMOS and 0.84 um of PMOS gate on
SAE through a NAND3 and a NAND2, hung 1.9 um skewed inverters on each latch node, and flipped
a set-reset latch whose pull-ups fought the SAE-gated stacks until the other side followed.

- Cause: the SAE gating and the set-reset latch were sized for speed alone, and the fight
  cost charge on every change of Q.
- Fix: the set and clear pull-downs share one 0.42 um SAE device, so a bit puts a single gate
  on SAE. Each side of the holding latch has its pull-up in series with a device driven by
  the same input inverter as the stack that pulls that side down, so the latch flips without
  a fight. Input inverters and latch are minimum width, and the driver is 1 and 0.5 um.
- Result: 0.558 pJ of a lone port A read and 0.554 pJ of port B for the 16 output latches
  (`make energy` at tt, 2026-12-25, schematic). In the column deck (`make column`, schematic,
  2026-12-25) one bit takes 33.5 fJ a read at tt, averaged over a read that raises Q and one
  that lowers it, about 0.1 fJ in the write cycle, holds Q through the write and the idle
  cycle, and is cleared by RST_N. SAE to Q is 0.38 ns rising and 0.53 ns falling at ss_cold,
  and the inverter on the winning latch node stays below 65 mV through the read at tt,
  ss_cold and sf_cold, common-mode dip included.

Latch nodes behind the frozen bitlines
--------------------------------------

This one is open in the timer. With the wordline and the column mux closing together once
the bitline split has reached 250 mV, the latch nodes held only 67 mV at ss_cold, 42 mV at
sf_cold and 87 mV at tt (column deck with 1.5 um mux devices and the freeze moved to that
split, schematic, 2026-12-25).

- Cause: the bitline falls about 10 mV/ps under the wordline, and the latch node trails it
  through the mux with a time constant of R C_latch, some tens of ps. A mux that closes with
  the wordline keeps that lag out of the latch.
- Wider devices barely help: 52, 67, 75 and 89 mV at ss_cold for 1, 1.5, 2 and 3 um, at 5.4,
  7.7, 10.0 and 14.3 fJ of SEL_N charge a slice.
- Fix: close the mux 0.1 ns after the wordline, so the latch nodes share the charge of the held
  bitlines before SAE. The same deck then gives 195, 218 and 229 mV at ss_cold for 1, 1.5 and
  2 um, 197 mV at sf_cold and 236 mV at tt for 1.5 um. The mux stays at 1.5 um, 9.9 fJ of
  SEL_N a slice at tt. The column deck now closes the mux 0.1 ns after the wordline
  (mux_after); the timer has to do the same.

The minimum precharge is not at risk. In the same runs a 250 mV split is restored to within
10 mV of VDD 0.46 ns after PCH_N falls at ss_cold (0.47 ns at sf_cold), and a written bitline
0.88 ns after at ss_cold and 0.90 ns at sf_cold, against the 4 ns that the deck leaves of the
5 ns low phase. The split left at the next clock edge is below 1 uV.

Port registers clocked on every read
------------------------------------

The first cut's 24 port flops took 0.59 pJ of a lone read, although D loads on writes only:
every D flop was clocked in every cycle and held its value through a mux.

- Fix: a sky130_fd_sc_hd__dlclkp_1 clock gate enabled by EN and WE clocks the 16 D flops on
  writes only, and their hold muxes are gone. A read clocks the EN, WE and A flops, the
  replica pair and the clock gate.
- Result: 0.309 pJ of a lone port A read and 0.330 pJ of port B (`make energy` at tt,
  2026-12-25, schematic), still above the 0.2 pJ share. A scratch deck of tavis_ctrl alone
  at tt with 5 fF on each output (schematic, 2026-12-25, not kept) took 0.20 to 0.27 pJ a
  read cycle with the address held, about 25 fJ for each of the eight flops and the clock
  gate; the read bench also changes every address bit on every read. en_q drives nothing in
  tavis_port, so its flop could go if the port's pin lists drop it.
- The gated data flops settle later than the replica flop (0.87 against 0.44 ns from the
  clock at ss_cold in the same scratch deck), still ahead of the write drivers. The pattern
  bench at sf_cold (`signoff sim signoff/tavis.toml pattern --corner sf_cold`, 2026-12-25,
  schematic) wrote and read with 0 bit errors, and the traffic bench at tt with 0.

Read energy by block type
-------------------------

This one is open. `make energy` runs the read bench at tt with a zero-volt meter on each block
type's supply in both ports and averages the two lone reads of each port. The table holds its
run of 2026-12-25 (schematic) with the output latch and registers above, the 1.5 um mux, the
minimum precharge and the second cut's starting sense amplifier, but still the first-cut timer
and row decoder without the freeze, so the bitlines fell 1.17 V by SAE.

.. list-table::
   :header-rows: 1

   * - block type
     - budget (pJ)
     - port A (pJ)
     - port B (pJ)
   * - registers
     - 0.2
     - 0.309
     - 0.330
   * - timer (CLKI and replica, PCH_N, SEL_N, SAE)
     - 1.08
     - 1.724
     - 1.722
   * - row decoder
     - 0.5
     - 0.661
     - 0.712
   * - slices (latch nodes, boost, bitlines, tails)
     - 1.27
     - 4.620
     - 4.619
   * - write drivers
     - 0
     - 0
     - 0
   * - output latches
     - 0.6
     - 0.558
     - 0.554
   * - blocks
     - 3.65
     - 7.871
     - 7.937
   * - whole macro
     -
     - 7.913
     - 7.939

The read bench on the same netlists (`signoff sim signoff/tavis.toml read --corner tt`,
2026-12-25, schematic) gave energy_a_pj 7.913 and energy_b_pj 7.939, which the whole-macro
line repeats, against the 4 pJ limit. In the column deck at tt a slice takes 12.7 fJ from
PCH_N, 9.9 fJ from SEL_N and 17.8 fJ from SAE.
