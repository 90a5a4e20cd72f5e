Design failures
===============

Each entry is a failure met while building the first and second cuts, with its cause and the
fix. Figures are from schematic simulations unless a note says otherwise. The *CI run* is the
clean-clone run of 2026-12-25 at commit 6125e7c that the README names. Its figures equal
those of the earlier clean-clone run at 18ef9d5 except for the tail rows.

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
- Rerun with the one-shot plate drive of the third cut, whose plate is restored while SAE is
  still high. In the same two-cycle tail bench the tail stands before the second SAE at
  1.062 V against 1.052 V for the plain latch at tt, 1.8 V, 1.151 against 1.140 V at ss,
  -40 C, 1.98 V, and 1.188 against 1.140 V at ff, -40 C, 1.98 V with high MIM capacitance
  (tail testbench as ``scripts/boost_sweep.py --only design --benches tail`` builds it,
  2026-12-25 22:45 UTC, schematic). In the react bench at ss_cold, 1.62 V the boosted tail
  stands lower than the plain one before the second SAE, 0.883 against 0.941 V
  (``signoff sim signoff/tavis.toml react --corner ss_cold --schematic``, 2026-12-25 22:47 UTC).
- Rerun after the input pair went to 1.5 um, with the lean chain and the 1 um restore PMOS: the
  react bench of the clean-clone CI run at commit 4c5e906 (extracted, ss_cold) puts the boosted
  tail at 0.884 V before the second SAE against 0.929 V plain, and its check that the plate is
  back above 90 % of VDD before SAE falls passed.

Tail dip does not scale with the capacitor
------------------------------------------

A four times larger capacitor (10 x 10 um) moves the worst tail minimum only
from -0.231 V to -0.285 V (ss_cold, 1.98 V; tail bench at all five corners on a copy of the
project, `signoff sim`, 2026-12-25, schematic), so the planted fault of that slip stays above
the -0.35 V limit and tail_min can't catch it.

- Cause: the tail switch conducts in reverse and clamps the tail, and the charge that the
  plate couples in is limited by the last stage's drive. Variants with a 3 um tail switch or a
  14 um last stage stayed above -0.35 V as well (worst -0.31 V).
- Outcome: closed by measurement, with the fault left uncaught. The tail sweep
  (``make tail_sweep``, 2026-12-25 10:23 UTC, schematic, recorded in the boost sweep note)
  finds the second-cut dip at -0.079 V (ss, -40 C, 1.98 V) and -0.090 V (ff, -40 C, 1.98 V,
  high MIM capacitance). Four times the capacitor gives -0.106 and -0.103 V, and four times
  the capacitor with a quarter tail switch gives -0.166 V. The input pair and the tail switch
  restore the tail whatever the capacitor, so no slip of the capacitor or the switch reaches
  -0.35 V. The four-times capacitor is planted as a fault on tail_min and stays in as a listed
  miss. No second boost fault is planted, because the sweep shows no slip below the limit.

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
- Outcome for the sense amplifier: the second cut has 1 um2 a side in the input pair, a
  0.42 um PMOS pair, a 3 x 2 um capacitor, a 1.68 um tail switch and a minimum chain. The
  energy run of the tail sweep (``make tail_sweep``, tt, 1.8 V, 2026-12-25 10:23 UTC,
  schematic) gives 95.1 fJ per amplifier and read: latch supply 42.5, plate charge 25.8,
  chain 14.6 and SAE pin 12.3 fJ, 1.52 pJ for 16 amplifiers against 277 fJ plus 30 fJ before.
  The latch node measures 9.3 fF. Against the energy budget for 16 amplifiers the latch
  supply is 0.06 pJ over (it also carries the tail), the plate 0.11 pJ over and the chain
  0.08 pJ over. The amplifiers' SAE pins take 0.20 of the 0.25 pJ for SAE, which leaves too
  little for the output latch's 2.94 um of SAE gate per slice, so SAE stays over its share
  until the output latch is leaner. With these sizes, the lean output latch and the lighter
  timer, the whole macro takes 6.55 pJ per port A read at tt with the extracted slices (CI
  run, read bench), which the entries on read energy below follow up.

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

No split left at the latch nodes
--------------------------------

The first tail testbench in the freeze-then-sense order closed the wordline and the mux 0.1 ns
after the wordline's input edge and fired SAE 0.2 ns later. At ss_cold, 1.62 V the latch
nodes held 2 mV, the bitlines 21 mV, and the first cycle resolved the wrong way
(``signoff sim signoff/tavis.toml tail --corner ss_cold``, 2026-12-25, schematic).

- Cause: the wordline was still rising through its buffer when the close edge came, so it
  never opened fully, and the mux closed before the latch nodes had followed the bitlines.
- Fix: the wordline and mux close 0.2 ns after the wordline's input edge starts, about
  0.15 ns after the wordline reaches half supply, and SAE follows 0.2 ns later. The latch
  nodes now hold 107 mV at ss_cold, 1.62 V and 182 mV at sf_cold, 1.62 V (same command at all
  five corners, 2026-12-25, schematic).

Boost slower than the plain latch
---------------------------------

With a 0.5 um tail switch the plate fell about 95 ps after SAE at ss_cold, while the tail was
still near 0.5 V. The boosted latch took 322 ps against 308 ps for the plain one, 4.6 %
slower (react testbench, ``signoff sim signoff/tavis.toml react --corner ss_cold``,
2026-12-25, schematic, 1.5 x 1.5 um capacitor).

- Cause: a plate edge before the tail has settled only helps the tail switch empty the tail,
  which speeds the common-mode fall of both latch nodes, not their split.
- Fix: a 1.68 um tail switch and a chain of minimum inverters, which brings the tail near
  ground by the plate edge. With the final sizes the plate crosses half supply 75 ps after SAE
  at ss_cold, 1.62 V, and the tail falls below 0.1 V at 85 ps; at tt, 1.8 V the figures are 40
  and 60 ps (tail testbench as the tail sweep builds it, run by hand on 2026-12-25,
  schematic). The edge is therefore slightly before the tail settles rather than after it,
  and the boost still gives 30.8 % on the extracted slices (CI run, react bench).
- Superseded: the one-shot plate drive of the third cut replaced this chain, and its
  second-sense sweep (``make boost_sweep``, 2026-12-25 22:22 UTC, schematic, doc/tail_sweep.rst)
  gives 17.3 % at 40 mV and 15.2 % at 80 mV at ss_cold.


A sharp plate edge costs more than it gives
-------------------------------------------

With the 1 um PMOS pair and a 2 x 2 um capacitor, a chain with a 3 um last NMOS and a 2 um
PMOS before it gave a plate edge of about 40 ps, a tail of -0.183 V at ss_cold, 1.98 V and a
27.8 % speed-up. A minimum chain with a 1 um last NMOS gave -0.066 V and 24.7 %. The large
chain took 40.2 fJ per read at tt against 13.4 fJ (react and tail testbenches through
``signoff sim`` and the energy run of the tail sweep script, 2026-12-25, schematic).

- Cause: the boost comes mostly from the charge that the capacitor draws from the latch nodes,
  and only a little from how fast it is drawn.
- Fix: the chain is minimum except for its 1 um last NMOS. A larger capacitor buys the same
  speed-up for less energy (see the boost sweep note).

SAE kick on one latch node in the first drawing
-----------------------------------------------

The first drawing of the slice coupled SAE to SNB with 0.62 fF of wiring and to SN with
0.21 fF, and its latch nodes carried 6.55 fF and 6.32 fF of wiring, 3.6 % apart
(``signoff extract signoff/tavis_slice.toml``, 2026-12-25, extracted). A rising SAE would kick
SNB alone by roughly 0.4 fF x 1.8 V over the node, a systematic offset of tens of mV.

- Cause: the SAE line ran 0.45 um above the upper route over the input pair, which carried
  SNB, and the SAE drop to the chain ran down between the two SNB drains. The lower route
  saw only the VSS rail.
- Fix: a VSS shield between the SAE line and the upper route, at the gap at which the VSS
  rail runs below the lower route. SAE reaches the chain down the slice's left edge and
  across both latch-node tracks alike on metal 3 above the VSS rail, and a dummy stub mirrors
  its last drop beside SNB. The routes over the input pair were exchanged so that the end
  fingers' drains, which face the dummies, sit on the rail side. The latch nodes now total
  12.33 fF and 12.38 fF with their devices, 0.43 % apart, and SAE couples 0.32 fF and 0.27 fF
  (latch_cap bench, ``signoff sim signoff/tavis_slice.toml latch_cap --corner tt``,
  2026-12-25, extracted).

Drawing shorted by the wider input pair
---------------------------------------

With the input pair at 1.5 um a finger the drawing of the slice failed KLayout li.3 and ct.2
near y = -12.575 um and Magic nwell.1 at the side edges, and LVS found VDD and VSS shorted
(``signoff run signoff/tavis_slice.toml -j 2``, 2026-12-26, before the fix).

- Cause: the input pair hung from the VDD rail below the PMOS pair at a fixed 2.7 um, so the
  wider fingers pushed the upper route and the VSS shield above them into that rail, and the
  shield's tap strip met the rail's.
- Fix: the pair now stands 1.7 um plus its finger width below that rail, so the shield keeps
  its gap and everything from the pair down moves by the added width. The three slice
  configurations pass (runs ending 01:42 to 01:52 UTC, 2026-12-26, extracted).
- Still open: port A's latch nodes are 17.15 fF (SN) and 16.72 fF (SNB), 2.59 % apart, against
  the 2 % aim of latch_node_match (1.98 % with 1 um fingers); port B's are 0.76 % apart. Both
  slices moved about 0.13 fF towards SN. The end fingers' drains, which carry SN and face the
  dummies, grew with the fingers, which we take as the likely cause; it has not been
  isolated.

Latch-node split below the aim on the extracted slice
-----------------------------------------------------

With the drawn slice the latch nodes hold 70 mV and 60 mV at SAE in the two cycles at
ss_cold, 1.62 V, against the 100 to 250 mV aim, while the bitlines hold 342 mV and 324 mV
(tail deck of the slice configuration,
``signoff sim signoff/tavis_slice.toml tail --corner ss_cold``, 2026-12-25, extracted).

- Cause: each drawn latch node is 12.3 fF against 7.0 fF on the schematic (latch_cap bench
  at tt, extracted and ``--schematic``), so the charge that the mux passes before it closes
  moves the node less.
- Outcome: closed in the macro. The slice's tail deck keeps its fixed-time stimulus and only
  judges the tail. In the read bench the timer closes the mux later than that stimulus, and
  the latch nodes hold 106.7 to 223.2 mV at SAE over every read at the five corners (CI run,
  read bench, extracted slices), inside the aim.

Boost speed-up lower on the extracted slices
--------------------------------------------

The boosted slice reacts in 285.8 ps against 379.1 ps for the plain slice at a 40 mV split,
24.6 % faster, against 32.0 % on the schematic (react bench,
``signoff sim signoff/tavis.toml react --corner ss_cold`` with both slices extracted and on
the schematic, 2026-12-25). The specification's 20 % is met, the 30 % design aim is not.

- Cause: the wiring adds about 5 fF to each latch node, which the same coupled charge from
  the capacitor moves less.
- Outcome: closed. The react bench of the CI run gives 267.5 ps against 386.3 ps, 30.8 %, with
  both slices extracted. Between the two runs the SAE route and its dummy stub were redrawn
  and the plain reference became a drawn slice of its own; we did not isolate which change
  gave the difference.
- Superseded: the 30.8 % came from a single sense from an empty tail (see "Boost speed-up
  measured from an empty tail"). The third cut's react bench measures the second of two reads
  with both slices on one SAE net and gives 11.3 % for the target chain and 17.3 % for the
  resized one on the schematic (``signoff sim signoff/tavis.toml react --corner ss_cold
  --schematic``, 2026-12-25 22:12 and 22:47 UTC).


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
- Outcome: closed without the replica column. After the third energy attempt the dummy
  wordline is a half-width copy and rises 13 to 23 ps after the selected wordline, and the
  mux closes 79 ps after the trigger at tt. The latch-node split at SAE is then 119.7 to
  214.2 mV at tt, 125.6 to 171.3 at ss_cold, 106.7 to 223.2 at ff_hot, 113.1 to 168.9 at
  sf_cold and 112.5 to 159.3 at fs_hot (CI run, read bench, extracted slices).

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
- Outcome: open. With the faster wordline-off of the third energy attempt the largest bitline
  split at SAE is 984.6 mV at tt (CI run, read bench), and the energy rows stand in the
  pending list.

Read energy, third attempt
--------------------------

This one is still open. With the drawn slices the read bench gave 7.22 pJ per port A read at
tt against the 4 pJ limit (`signoff sim signoff/tavis.toml read --corner tt --out
build/runs/read_base_tt`, 2026-12-25, extracted slices). The slices, their cells and the
output latch stay as they are, so we looked for the rest in the timer and the row decoder.

We metered the supply of every pull-up tree in the timer and row decoder by the net it drives,
in a scratch deck of one port: registers, timer, row decoder and one slice with its 16 cells,
the other 15 slices and 31 columns as lumped gates (`scripts/run_deck.py` at tt, 2026-12-25,
schematic, deck not kept). The charge per read, averaged over three reads, is below.

.. list-table::
   :header-rows: 1

   * - nets
     - before (fJ)
     - after (fJ)
   * - dummy wordline and its gate copies (DWL, dwlb, dp1, dp1n, dp1l)
     - 475
     - 277
   * - SAE, saeb and saeq
     - 380
     - 339
   * - SEL0_N and SEL1_N
     - 221
     - 198
   * - muxoff_n
     - 202
     - 105
   * - WLOFF_N
     - 123
     - 163
   * - CLKI and clkn
     - 116
     - 97
   * - wordlines and row gate outputs
     - 308
     - 340

In the same deck the unselected bitline of the read row fell 1.52 V before the change and
0.99 V after it.

- Cause: the dummy wordline copied a whole row, so it cost as much as the wordline it times.
  The two 18 um select pull-ups, both on muxoff_n, and the 14 um SAE driver were sized before
  their loads were lean. The wordline fell 157 ps after WLOFF_N at tt, so every bitline of the
  row went on falling for about 100 ps after the mux had closed.
- Dummy wordline: every device of the copy and its load (16 + 16 access gates) is at half
  width. The trigger gates now weigh more on DWL than half a row's wire would, so the driver
  is 5 um instead of 4 and the wire capacitor is gone. In the scratch deck DWL rises 13, 22
  and 23 ps after the selected wordline at tt, ss_cold and fs_hot, against 7, 11 and 6 ps
  before.
- Wordline fall: the trigger NAND is 8 um (was 4), the freeze pull-up of each row gate 3 um
  (was 2) and the wordline driver's NMOS 8 um (was 3). The wordline now falls 106 ps after
  WLOFF_N at tt, 157 ps at ss_cold and 123 ps at fs_hot (157, 219 and 189 ps before), and
  always after the mux has closed.
- Drivers: select pull-ups 6 um (was 18) with 2.5 um stack devices (was 4), SAE driver 10 and
  3 um (was 14 and 4) with a 1.5 and 2 um predriver (was 2 and 3), clock buffer output 4 and
  2 um (was 6 and 3). The mux now closes 79 ps after the trigger at tt instead of 52 ps.
  With the later DWL this widens the latch-node split by 16 to 37 mV (table below).

`make energy` gives the share of each block type in a lone port A read at tt (2026-12-25,
schematic, the runs before and after the change). Port B moves the same way, to 5.273 pJ for
the whole macro.

.. list-table::
   :header-rows: 1

   * - block type
     - budget (pJ)
     - before (pJ)
     - after (pJ)
   * - registers
     - 0.2
     - 0.314
     - 0.318
   * - timer
     - 1.08
     - 1.803
     - 1.656
   * - row decoder
     - 0.5
     - 0.892
     - 0.720
   * - slices
     - 1.27
     - 2.271
     - 2.008
   * - output latches
     - 0.6
     - 0.542
     - 0.541
   * - blocks
     - 3.65
     - 5.823
     - 5.243
   * - whole macro
     -
     - 5.838
     - 5.259

The read bench with the extracted slices (`signoff sim signoff/tavis.toml read --corner C
--out build/runs/NAME`, 2026-12-25) gives the figures below. The runs before the change used
an export of the previous commit. The latch-node split is the least and the largest over the
read bench's reads.

======== ====== ============ ============ ================ ==============
corner   run    energy A/B   access A/B   latch split      bit errors
                (pJ)         (ns)         (mV)
======== ====== ============ ============ ================ ==============
tt       before 7.221/7.215  1.724/1.726  104 to 181       0
tt       after  6.553/6.559  1.741/1.747  120 to 214       0
ss_cold  before 5.605/5.583  2.656/2.663  95 to 134        0
ss_cold  after  5.189/5.134  2.660/2.661  126 to 171       0
fs_hot   before 6.107/6.110  2.173/2.174  94 to 130        0
fs_hot   after  5.690/5.690  2.198/2.208  112 to 159       0
======== ====== ============ ============ ================ ==============

The pattern bench wrote and read the checkerboard with 0 bit errors at tt and at sf_cold after
the change (`signoff sim signoff/tavis.toml pattern --corner tt` and `--corner sf_cold`,
2026-12-25, extracted slices).

- Outcome: 6.55 pJ per read at tt with the extracted slices, still 2.55 pJ over the limit,
  and 5.26 pJ on the schematic. Most of what is left is load that the slices set. SAE and
  PCH_N each carry about 70 fF of slice gates, to which the drawn slices add 5.2 fF and 4.4 fF
  of wire a slice. The 32 bitlines of the row still fall about 1 V before the wordline is
  off, half of them in columns that are not read.

Offset wider on the extracted slice
-----------------------------------

The 40 seeded offset runs give a sigma of 7.64 mV and a mean of 3.62 mV on the extracted slice
(CI run, offset bench), against 6.73 mV and -0.04 mV with the same seeds on the schematic
(``signoff sim signoff/tavis.toml offset --schematic``, 2026-12-25). The plain reference slice
gives 6.60 mV and -0.65 mV extracted (CI run of signoff/tavis_slice_plain.toml).

- Cause: the draw, not the drawing. The extracted netlist numbers its devices afresh, so the
  same seeds draw other mismatch for each device, and a sigma from 40 samples carries about
  11 % of spread of its own. Over 200 seeds the extracted slice gives 6.46 mV with a mean of
  1.93 mV, and the schematic 7.24 mV with a mean of 0.13 mV
  (``signoff sim signoff/tavis.toml offset --samples 200``, with and without ``--schematic``,
  2026-12-25). The drawn latch nodes differ by 0.85 % (latch_cap bench, CI run).
- Outcome: the row is met. Both 200-seed figures lie above the plan's 5.9 mV estimate for
  1 um2 a side and within 1.6 mV of the 8 mV limit, so any further cut of the input pair's
  area needs a longer offset run first.

Capacitor fault that the extracted slice never saw
--------------------------------------------------

The four-times capacitor fault was first a patch to spice/tavis_sa.spice alone. Once the slice
had its layout key, the macro configuration simulated the extracted slice, so the patched
schematic changed nothing: the fault run's ten tail figures equalled the clean run's to the
last digit (``signoff run signoff/tavis.toml --only faults``, stopped after the tail runs,
2026-12-25).

- Cause: a slip in the schematic of a drawn block reaches the simulation only through the
  drawing. On its own it would be a schematic against layout mismatch, which is LVS's fault
  to catch, not tail_min's.
- Fix: the patch types the capacitor's length for the total (8 um in place of 2 um) in the
  amplifier and in the drawing script alike, and the fault rebuilds the layout. Typing the
  width for the total (12 um) does not fit the upright capacitor between the latch-node
  tracks and shorts the tail to SAE (``signoff extract signoff/tavis_slice.toml`` on a
  patched copy, 2026-12-25), so the length carries the slip.

Offset row judged on the schematic in the plain configuration
--------------------------------------------------------------

The first run of signoff/tavis_slice_plain.toml failed offset_sigma_plain with "tavis_dout has
no layout yet; met on the schematic", because the offset testbench loaded the latch nodes
with the real output latch, which has no drawing.

- Cause: a configuration of kind analog judges its rows on extracted netlists only, so every
  block in the deck must be drawn or be a kit device.
- Fix: the offset testbench (benches/offset.inc, shared by both slices) loads the latch nodes
  and SAE with the output latch's input devices as kit transistors, as the slice's tail
  testbench does. The offset figures are in the entry "Offset wider on the extracted slice".

SAE load of the tail testbench estimated, not drawn
---------------------------------------------------

Both tail testbenches stood the other 15 slices on SAE as gate stand-ins with 22 fF of wire,
9.2 um a slice at 0.15 fF/um. The drawn slice carries 5.2 fF of SAE wiring of its own
(extracted netlist of the slice), so the 15 others weigh about 78 fF, and the testbench's SAE
edge was faster than the macro's. The CI run at 18ef9d5 gave a worst tail of -0.0955 V
(ss_cold, 1.98 V) on that load.

- Cause: the stand-ins were written before the slice was drawn and kept after it was.
- Fix: the shared drive file (benches/tail_drive.inc) instantiates the other 15 slices, drawn
  and extracted like the one under test, held in precharge with their mux off, and their
  output latches' SAE feet. In the CI run at 6125e7c the worst tail is -0.0783 V (tt, 1.98 V)
  in the macro configuration and -0.0750 V in the slice configuration, and the four-times
  capacitor fault reaches -0.104 V.

Boost speed-up measured from an empty tail
------------------------------------------

The react testbench gave 30.8 % for the boosted slice against the plain one at 40 mV and
ss_cold (CI run at 6125e7c, extracted), which met the stretch row. It ran one sense with the
tail set to 0 V at time zero. The tail then charged through the input pair while the split
developed, and the boosted tail, which charges the capacitor too, drew more charge, so the
boosted latch nodes held 55.8 mV at SAE against 43.4 mV in the plain slice
(``make compare``, 2026-12-25 15:53 UTC, extracted).

- Cause: the initial condition. In the macro the input pair charges the tail during every
  precharge, and the chain's rising plate couples it further up, so a read never starts from
  an empty tail.
- Fix: the react testbench runs two reads 9 ns apart with the 5 ns low phase of 100 MHz
  between them and measures the second. It gives 405.0 ps against 420.7 ps, a speed-up of
  3.7 % at ss_cold (``signoff sim signoff/tavis.toml react --corner ss_cold``, 2026-12-25
  15:55 UTC, extracted), and 10.6 % at tt. The stretch row is missed and printed so.
- What remains: the capacitor loads the tail, so the tail switch empties it 46 ps later than
  the plain tail at ss_cold, and the chain brings the plate edge 214 ps after SAE, after the
  plain latch has already resolved 160 mV in 167 ps. The boost comes too late at ss_cold to
  repay the slower tail. doc/compare.rst has the figures. The earlier speed-ups of the tail
  sweep (doc/tail_sweep.rst) were taken with the same single sense from an empty tail.

Port-register flow against the access budget
--------------------------------------------

The first OpenROAD flow on tavis_ctrl let every output settle anywhere in the 5 ns high phase.
The macro needs much less on the read side. The attempts below ran with each output budget in
flow/constraint.sdc counted from the macro's clock pin at the slow corner:

- a_q, en_q, we_q and rep_q: 1.23 ns. In a copy of the read deck at ss_cold rep_q is the last at
  0.591 ns after the clock pin (a3_q 0.582 ns, en_q 0.442 ns, both ports alike). To that we add
  the access margin of 3.5 - 2.660 ns and keep 0.2 ns in reserve, the allowance that the access
  budget gives the macro wiring that is not extracted yet.
- d_q: 4.31 ns, the 5 ns high phase less the 0.689 ns that a write needs at sf_cold. That is the
  time from the data input's fall to the cell's rising node passing half the supply, in a copy of
  the column deck where the data changes about 0.7 ns after WCOL, so that the old data has
  already pulled BLB low.
- rep_old: as before, steady by the next rising edge.

The arrivals and the write time come from ``python3 scripts/port_budgets.py`` (2026-12-25
16:23 UTC, schematic, 2 min 58 s wall and 3 min 15 s CPU), which runs a copy of the read deck
at ss_cold that saves the register outputs and the column deck copy at sf_cold.

Against these budgets the stock flow missed by 1.34 ns. We made three attempts with the flow's
own settings, each run by ``signoff sim signoff/tavis.toml flow -j 1 --out build/runs/NAME``
on 2026-12-25 (routed flow, slow and fast Liberty corners):

======== ======== ========== ========= ========== ========= ========== ==========
run      start    setup slow hold slow setup fast hold fast route      wall / CPU
         (UTC)    (ns)       (ns)      (ns)       (ns)      violations (s)
======== ======== ========== ========= ========== ========= ========== ==========
flow_0   16:26:58 -1.342     0.267     0.231      0.098     0          51 / 62
flow_1   16:28:30 -0.308     0.337     0.613      0.144     0          58 / 70
flow_2   16:30:26 0.164      0.554     0.798      0.119     0          48 / 57
flow_3   16:31:29 0.179      0.553     0.802      0.119     0          49 / 58
======== ======== ========== ========= ========== ========= ========== ==========

- Cause: the tree. In flow_0 the clock reached the read registers 1.32 ns after the pin, through
  three latency-balancing buffers that matched the gated data branch, a buffer that split the
  registers from the clock gate and two tree levels. The register's clock-to-Q took 0.85 ns and
  the output buffer 0.30 ns, so rep_q settled at 2.47 ns against 1.13 ns required (the budget less
  the 0.1 ns uncertainty).
- flow_1: no insertion delay (``-no_insertion_delay`` in CTS_ARGS) and no output buffers
  (BUFFER_PORTS_ARGS = -inputs). The two tree levels still took 0.49 ns and the register 0.95 ns
  into the bare port. Repair left the register at dfrtp_1, which is the fastest of its family
  into 10 to 20 fF in the slow Liberty.
- flow_2: a tree on the gated data clock only (``-clk_nets d_clk``), so the clock pin drives the
  nine other registers and the clock gate directly, as CLKI does in the macro. rep_q settles at
  0.97 ns, all register clock-to-Q.
- flow_3: a 65 x 65 um die (was 90 x 90) at a placement density of 0.6 shortens the output and
  clock wires. rep_q settles at 0.95 ns. This is the committed flow, and a rerun of the
  committed files (flow_final, 16:39:32 UTC, 49 s wall, 59 s CPU) gave the same figures.

The d_q outputs settle at 1.77 ns in flow_3, behind the clock gate and two tree levels, 2.44 ns
inside their budget. The worst hold path at the fast corner runs from the a[1] input to its
register, 0.119 ns, with the 0.1 ns uncertainty.

Two points weigh on the 0.179 ns that is left:

- The flow's clk pin stands where CLKI is in the macro, 0.164 ns after the macro's clock pin at
  ss_cold, and the flow does not see that buffer. The committed budgets therefore count from
  CLKI: 1.067 ns for the read outputs and 4.147 ns for d_q. With them the committed flow gives
  setup slack of 0.0125 ns at the slow corner and 0.638 ns at the fast one, hold slack of 0.555
  and 0.120 ns, and no route violation (``signoff sim signoff/tavis.toml flow --out
  build/runs/flow_clki``, 2026-12-25 16:50 UTC, 50 s wall). The read outputs close with 12 ps
  to spare at the slow corner.
- The slow Liberty is far slower than the transistors at ss_cold. It gives dfrtp_1 0.95 ns from
  clock to rep_q, while in the read deck at ss_cold rep_q settles about 0.43 ns after CLKI.

CI time over its limit with the model bench
-------------------------------------------

The first clean-clone CI run with the model bench and its two faults (commit 96fa133,
2026-12-25) passed, but its ``times`` line gave 152 min 41 s of user and 4 min 57 s of system
CPU time, 157.6 min against the 150 min allowed.

- Cause: the model bench ran its macro and port decks at a 20 ps step, about 95 s of CPU a
  corner, and started all six of its ngspice runs at once beside the four macro runs of the
  other benches, so the machine was oversubscribed and every bench's CPU time grew. The
  bench runs 15 times in CI, five clean and ten in the two model faults.
- Fix: the macro and port decks limit the step to 50 ps, and the bench runs two ngspice runs
  at a time (the macro read beside the block decks in turn). The model's error moved from
  1.73 to 2.17 % at tt and from 4.20 to 3.97 % at sf_cold (doc/model.rst). The next clean-clone
  run (commit f124f0a) took 137.1 min of CPU, and a rerun at 78c2116 took 141.6 min.


Latch nodes unequal on the redrawn slice
----------------------------------------

The slice redrawn for both ports (per-column mux, SN and SNB crossing as one pair, the
one-shot chain) gives SN 13.95 fF and SNB 13.38 fF, 4.27 % apart against the 2 % aim, and
PCH_N couples 0.244 fF to SN against 0.472 fF to SNB, PCH_N 0.035 fF more to BLB0 than to BL0
and SEL0_N 0.052 fF more to SN than to SNB, all above the 0.02 fF aim (latch_cap bench,
``signoff run signoff/tavis_slice.toml``, 2026-12-25, 22:22 UTC, extracted, tt). The plain
slice's offset sigma rose to 8.63 mV over its 40 seeds in the same day's run of
signoff/tavis_slice_plain.toml, against 8 mV allowed.

- Cause: the SNB route over the PMOS pair passes 0.18 um under the latch-node precharge's
  PCH_N gate contacts, while the SN route runs below the pair. In each column the PCH_N gate
  contacts of the bitline precharge sit under the complement line's finger. The offset run
  also carries the new PMOS pair (1/0.15 um), so the layout's share of its rise is not
  separated yet.
- Fix, second drawing (routes only, sizes unchanged): a VDD rail between the latch-node
  precharge and the PMOS pair, at the gap the SN route has to the rail below it; PCH_N taken to
  the latch-node precharge on metal 4 in place of a metal 2 drop beside the bitlines; the four
  mux drains dropped to one length; the SNB track begun level with the SN track; a VSS rail in
  place of the input pair's shield; a VDD plate on metal 1 under the SN and SNB lines. PCH_N now
  couples 0.272 fF to SN against 0.290 fF to SNB, -0.014 fF between the lines of each bitline
  pair, and the tail -0.007 fF and the plate 0 fF (port A, tt, extracted, ``signoff run
  signoff/tavis_slice.toml``, 2026-12-25, ending 22:45 UTC). Port B's slice gives PCH_N 0.003 fF
  (``signoff run signoff/tavis_slice_b.toml -j 2``, ending 22:47 UTC).
- Fix, third drawing (routes only, with the bitline precharge now two mirrored devices a column
  without the equaliser): SN and SNB change places once, 0.3 um right of the slice centre, SN
  stepping down on metal 3 and SNB up on metal 2; PCH_N steps 1.3 um left to pass them where
  both run straight. SEL0_N now couples 0.013 fF (port A) and 0.008 fF (port B) more to SNB,
  and the totals are 15.05 against 14.76 fF on port A's slice (1.98 %) and -0.07 % on port B's
  (latch_cap bench, tt, extracted, ``signoff run signoff/tavis_slice.toml -j 2`` ending 23:27
  UTC and ``signoff run signoff/tavis_slice_b.toml -j 2`` ending 23:28 UTC, 2026-12-25). SNB's
  metal 2 step over the VDD plate adds about 0.3 fF to SNB, which takes port A's split from
  3.50 % to just inside the aim. With PCH_N straight over the crossing it coupled 0.08 fF more
  to SN, since SN's metal 3 step lay right under it.
- Still open: PCH_N couples 0.048 fF more to SN on port B's slice (0.015 fF on port A's); the
  0.03 fF between the two slices lies with the mux drains, outer ones on SN in port A's slice
  and inner ones in port B's. Each bitline against its complement as an aggressor on its own
  latch node still differs by 0.012 to 0.066 fF. Up to 0.04 fF of that is the model's unequal
  drain-to-source and source-to-drain capacitance of the off mux devices, which Magic names
  drain on their right-hand strip, so one device of each mirrored pair is turned against the
  other; the rest is wiring (BL0 to SN 0.02 to 0.025 fF above BLB0 to SNB on both slices). The
  next drawing places each column's mux devices side by side in the same orientation, or
  answers the model's split with the wiring.

Wordline freeze slower than 40 ps
---------------------------------

This one is open. Each wordline now has its own 6 um NMOS to VSS, gated by a freeze net that
an inverter in the row decoder (16 um PMOS, 1 um NMOS) drives from WLOFF_N, and WLOFF_N still
lifts the row gate to turn the driver off. The select pull-ups and their NAND went from 6 to
8 um for the 1 um mux devices, and the dummy driver's PMOS from 5 to 8 um. The read bench gave
the figures below with schematic slices carrying the third-cut amplifier sizes and no bitline
equalisers (`signoff sim signoff/tavis.toml read --corner C --schematic`, 2026-12-25, tt at
23:00 and ss_cold at 23:07 UTC, ff_hot at 22:51 UTC with the earlier 4 um PCH_N driver).
Delays run from WLOFF_N falling to the selected wordline falling and to the select rising, at
50 %, worst read.

======== ============ ========= ================ ================ ===========
corner   wordline, ps mux, ps   latch split, mV  bitline split,   access, ns
                                                 mV
======== ============ ========= ================ ================ ===========
tt       84.9         43.0      69.5 to 147.3    689 to 1008      1.657
ss_cold  121.4        68.9      77.7 to 127.0    778 to 958       2.565
ff_hot   61.0         16.8      93.4 to 167.7    683 to 1114      1.290
======== ============ ========= ================ ================ ===========

The same bench before the change (1 um mux devices, equalisers in, same amplifier, 22:09 UTC)
gave 117 and 81 ps at tt, latch-node splits of 185 to 286 mV and bitline splits of 879 to
1252 mV. The latch-node split is now inside 60 to 200 mV at the three corners. With the
equalisers still in, the same freeze gave 73.7 to 200.7 mV at tt and 53.3 to 111.6 mV at
ss_cold, outside that window at both ends.

The read bench takes time points 30 to 70 ps apart around the freeze (its .tran sets no step
limit), so these delays are read off straight lines between points and hold to some tens of
ps.

- Cause: the trigger falls 65 ps after the selected wordline's 50 % point at tt, while the
  wordline is still rising (1.5 V), and the 8 um driver PMOS holds it up until WLOFF_N is
  below the threshold of the row gate's stack device. The freeze net itself reaches 50 % 45 to
  55 ps after WLOFF_N, because WLOFF_N carries the eight row gates and falls slowly. In a
  scratch deck of the row decoder with the trigger NAND and lumped wordline loads at tt
  (ngspice, schematic, deck not kept), a light NAND of its own for the freeze still put it
  37 to 58 ps after WLOFF_N, and a NOR on the dummy row gate's output slowed DWL by 80 ps.
- The bitline already falls 6 to 9 mV/ps at tt and is 0.4 V down by the trigger, so 350 mV
  needs the wordline off about 50 ps after it opens, before the dummy wordline can trip any
  gate. A freeze timed from the dummy wordline can't reach that with two gates and a
  wordline fall behind it.
- Next step: a trigger ahead of the dummy wordline's 50 % point, or a lower cell current (the
  longer access channel of the cell aim) so that the bitlines fall slower than the freeze.

Read energy, fourth attempt
---------------------------

This one is open. With the freeze above, 1 um mux devices, the bitline precharge without its
equaliser, a 3 um PCH_N pull-up and the third-cut amplifier sizes in the slices, `make energy`
at tt (2026-12-25, started 22:55 UTC, schematic slices) gave 7.210 pJ for a lone port A read
and 7.188 pJ for port B, against the 4 pJ limit.

.. list-table::
   :header-rows: 1

   * - block type
     - second cut (pJ)
     - fourth attempt (pJ)
   * - registers
     - 0.318
     - 0.320
   * - timer
     - 1.656
     - 1.732
   * - row decoder
     - 0.720
     - 1.014
   * - slices
     - 2.008
     - 3.582
   * - output latches
     - 0.541
     - 0.546
   * - whole macro
     - 5.259
     - 7.210

- Cause: the slices carry most of the rise. The read bench at tt on the same netlists with
  the second-cut amplifier in the slices read 5.455 pJ against 7.306 pJ with the third-cut
  sizes (`signoff sim signoff/tavis.toml read --corner tt --schematic`, 22:41 and 22:44 UTC),
  so those sizes add about 116 fJ a slice. The freeze adds about 0.3 pJ in the row decoder
  (its net of about 80 fF and the current while the pull-down fights the driver PMOS) and
  saves less than that, because the wordline still falls 84 ps after the trigger.
- Without the equaliser a written bitline is back within 10 mV of VDD 0.986 ns after PCH_N
  falls at ss_cold and 1.021 ns at sf_cold (0.861 ns at ss_cold with it), the write and reads
  at sf_cold have no error, and a slice takes 7.6 fJ from PCH_N against 9.6 fJ
  (`python3 scripts/run_deck.py benches/column.sp --corner C`, 2026-12-25, schematic).

Net by net on the drawn slices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On this cut (drawn slices for both ports, one-shot boost, freeze, 1 um mux, select drivers for
the drawn lines) `make energy` gives 6.542 pJ for a lone port A read and 6.538 pJ for port B
at tt with schematic slices (2026-12-26, started 00:29 UTC). `make energy_nets` runs the same
deck with the extracted slices of a read run and every net of port A saved
(`make energy_nets SLICES=build/runs/read_x3_tt/netlists`, the netlists of `signoff sim
signoff/tavis.toml read --corner tt --out build/runs/read_x3_tt` of 00:24 UTC, started
00:34 UTC). It gives 9.144 pJ for port A and 9.113 pJ for port B, the read bench's figure.

.. list-table::
   :header-rows: 1

   * - block type
     - schematic slices (pJ)
     - extracted slices (pJ)
   * - registers
     - 0.319
     - 0.320
   * - timer
     - 1.884
     - 2.375
   * - row decoder
     - 1.003
     - 1.005
   * - slices
     - 2.774
     - 4.876
   * - output latches
     - 0.545
     - 0.548
   * - whole macro
     - 6.542
     - 9.144

The net table below is port A in the extracted run, averaged over its two lone reads (words 0
and 15, so each wordline rises in one of them). A net's capacitance is summed from the
netlists: the extracted slice's wiring and devices, the schematic timer, row decoder, output
latch, write driver, cell and array wire, and the kit cells of the registers. Each device adds
the charge that a full swing moves on its gate or on one drain at tt, from a deck of one
device per type and length (`scripts/net_energy.py`): 1.26 fF/um on a 0.15 um NMOS gate,
1.10 fF/um on a 0.15 um PMOS gate, 0.74 and 0.52 fF/um on their drains, 13.5 fF for the
3 x 2 um capacitor on each plate. The swing dV is the sum of the net's rises in a read, so
C VDD dV is the charge that the supply puts on it. The bound is the least that each net must
take in one read with the present devices (below). The registers' stack nodes in the kit cells
are not saved, so that row counts only their named nets (the meter gives 0.320 pJ).

.. list-table::
   :header-rows: 1

   * - net
     - C (fF)
     - dV (V)
     - C VDD dV (pJ)
     - share of 9.144 pJ
     - bound (pJ)
     - budget (pJ)
     - second cut (pJ)
   * - bitlines, 64 nets
     - 794.6
     - 0.529
     - 0.756
     - 8 %
     - 0.454
     - 0.25
     - 0.75
   * - latch nodes, 32 nets
     - 654.8
     - 1.402
     - 1.653
     - 18 %
     - 1.061
     - 0.5
     - 0.9
   * - boost plate and chain, 16 slices
     - 692.0
     - 2.104
     - 2.620
     - 29 %
     - 2.241
     - 0.45
     - 0.9
   * - tails
     - 376.2
     - 1.225
     - 0.830
     - 9 %
     - 0.830
     - 0.1
     - 0.15
   * - PCH_N
     - 122.2
     - 1.931
     - 0.425
     - 5 %
     - 0.396
     - 0.3
     - 0.5
   * - SEL0_N and SEL1_N
     - 162.5
     - 1.034
     - 0.303
     - 3 %
     - 0.303
     - 0.22
     - 0.33
   * - SAE net
     - 141.0
     - 1.826
     - 0.463
     - 5 %
     - 0.457
     - 0.3
     - 0.45
   * - wordlines, dummy wordline, WLEN, WLOFF_N, row decoder nets
     - 1307.8
     - 0.566
     - 1.333
     - 15 %
     - 1.314
     - 0.7
     - about 1.0
   * - timer drivers, replica path, CLKI
     - 393.4
     - 1.308
     - 0.926
     - 10 %
     - 0.853
     - 0.5 with the registers
     - 0.45
   * - registers, named nets
     - 174.8
     - 0.234
     - 0.074
     - 1 %
     - 0.074
     -
     - 0.32
   * - output latches and Q
     - 202.1
     - 0.936
     - 0.341
     - 4 %
     - 0.341
     - 0.45
     - 0.54
   * - all nets
     -
     -
     - 9.723
     - 106 %
     - 8.323
     - 3.77
     - 6.55

The largest single nets are SAE (141 fF, 0.463 pJ), PCH_N (0.425 pJ), WLOFF_N (86 fF,
0.283 pJ), the freeze net (69 fF, 0.227 pJ), SEL1_N and SEL0_N (0.159 and 0.144 pJ) and
muxoff_n (45 fF, 0.153 pJ). In one slice the plate takes 75.9 fJ (19.1 fF, 2.21 V of rise, as it
rings below ground after its edge), the chain's four nodes 81 fJ and the tail 51.9 fJ.

The nets sum to 9.72 pJ against the 9.14 pJ that the meters read, so these capacitances run
high. Every gate is counted with its full inverted channel, and a latch node comes to 20.6 fF
against the 12.3 fF that the latch_cap bench measures on the extracted slice. Crowbar and cell
current can't be separated from the table for that reason. By block the table is within
0.3 pJ of the timer's meter, 0.3 pJ over the row decoder's and 1.0 pJ over the slices'.

The bound keeps every device as drawn and takes for each net the least swing that a read
needs:

- Bitlines: in the extracted run the least latch-node split at SAE was 83.1 mV on a bitline
  split of 585 mV (port A, word 0, column 30), so through this mux the 60 mV floor needs
  422 mV on the falling bitline of every column, not the 250 mV of the budget. We take each
  bitline's swing at most 422 mV (0.454 pJ).
- Latch nodes: one node of each pair falls the full supply, the other none (1.061 pJ). Both
  now fall about 1.4 V in a read.
- Plate, chain, tails, PCH_N, SEL_N, SAE, the row decoder, the timer and the output latches:
  every net that switches must swing once, so each is held at one full swing and otherwise
  as measured.

That gives 8.32 pJ, or about 7.8 pJ scaled to the meters, twice the 4 pJ limit. The boost's
plate and chain (2.24 pJ) and its capacitor's share of the tails (13.5 of 23.5 fF a tail,
about 0.48 pJ) are the largest part. Without them, and with latch nodes at the measured 12.3 fF,
the bound is still about 5.2 pJ, with 1.31 pJ in the wordline row (WLOFF_N into eight row
gates and the freeze net alone take 0.51 pJ) and 0.85 pJ in the timer's drivers. So 4 pJ
needs a topology change, not sizing: no boost capacitor, the freeze net off WLOFF_N's
load, and drivers sized near their slice loads.

- Cause of the rise from 6.55 pJ: the slices' meter went from about 3.3 pJ in the second cut
  (2.01 pJ schematic and about 1.3 pJ of wiring) to 4.88 pJ. The boost took 2.62 pJ against
  0.9 pJ, and the tails 0.83 pJ against 0.15 pJ, as both plates of the capacitor and the
  one-shot chain swing every read. The timer went from 1.66 to 2.38 pJ. Of that, 0.49 pJ is
  the drawn wiring on SAE, PCH_N and the selects (1.88 pJ with schematic slices), and the rest
  the select drivers for the drawn lines (muxoff_n and both selects). The row decoder
  went from 0.72 to 1.01 pJ with the freeze net and its load on WLOFF_N. The bitlines stayed at
  0.76 pJ, as each falling bitline still moves about 1 V. The drawn slices now add 2.60 pJ to
  the schematic macro against 1.3 pJ in the second cut.



Plate drive of the target netlist too slow
------------------------------------------

The one-shot chain as first sized (minimum first stage, a 0.84 um second-stage PMOS, 1 um
series NMOS) put the plate's fall through half supply 257 ps after SAE at ss_cold, 1.62 V,
behind the tail's fall below 0.1 V at 77 ps and close to the 281 ps in which the plain latch
resolves 40 mV (a copy of the react deck with the plate saved). The boosted slice gained 11.3 %
at 40 mV and 5.5 % at 80 mV (``signoff sim signoff/tavis.toml react --corner ss_cold
--schematic``, 2026-12-25 22:12 UTC, second of two reads, one SAE net).

- Cause: the minimum first stage discharges c1 into the second stage and the delay branch,
  and the 0.84 um PMOS lifts c2 into 2.5 um of gate, so the two stages take most of the reaction.
- Fix: XI1N 1.5 um, XI2P 3 um and the series NMOS at 3 um. The plate now falls 131 ps after SAE
  and the speed-up is 17.3 % at 40 mV and 15.2 % at 80 mV (same command, 22:47 UTC).

Plate not restored before SAE falls
-----------------------------------

With the 0.42 um restore PMOS of the target netlist the plate rose through half supply only
1.1 ns after SAE at ss_cold, 1.62 V, and stood below 90 % of VDD when SAE fell, so the react
bench stopped with "plate not restored before SAE falls" (react decks of the boost sweep
script, 2026-12-25 22:16 UTC, schematic).

- Cause: the restore PMOS alone lifts the plate, about 16 fF at high MIM capacitance, while
  the capacitor's far side is held by the tail switch, and a 0.42 um device does that slowly
  at ss_cold.
- Fix: a 1 um restore PMOS and a 0.3 um delay branch. The plate is back above half supply
  631 ps after SAE and above 90 % of VDD before SAE falls. The react bench keeps the check.
- The lean chain below took the restore PMOS back to 0.42 um, which the schematic react bench
  passed at ss_cold. The drawn slice did not: its plate took 1.1 ns to climb back and stood at
  1.45 V when SAE fell (react run of ``make compare``, 2026-12-26 00:40 UTC, extracted). The
  restore PMOS is back at 1 um in the amplifier and the drawing.

Offset on floating bitlines from an empty tail
----------------------------------------------

The first offset deck with floating bitlines released precharge 0.2 ns after time zero with
the tail set to 0 V. In 40 seeded runs at tt the search could not bracket several samples
(the latch still flipped one way at +50 mV), and others settled at +15 to +34 mV
(``signoff sim signoff/tavis.toml offset --corner tt --schematic``, 2026-12-25 22:31 UTC).
Without mismatch the deck gave -0.11 mV.

- Cause: the tail charged through the input pair after release, and the mismatched pair drew
  unequal charge from the floating latch nodes and bitlines, 17 mV in one sample before SAE.
  A read in the macro starts after 5 ns of precharge, in which the tail has charged already.
- Fix: the deck holds precharge for 5 ns from the empty tail that a read leaves, then releases
  it. The offset is the pulse's own share of the split at the flip, scaled from the split that
  the two bracket ends leave on the pair (0.83 mV per nominal mV at tt), so the drift that the
  tail's pull and the control edges put on the floating pair counts as offset.
- What remains: over 40 seeds the sigma is 7.32 mV and the mean -0.43 mV, over 200 seeds
  8.01 mV and 0.10 mV (``signoff sim signoff/tavis.toml offset --samples 40`` and
  ``--samples 200``, ``--schematic --corner tt``, 2026-12-25 22:51 and 22:53 UTC). The
  200-seed sigma lies just above the 8 mV that the specification sets for 40 samples, against
  7.02 mV over 200 seeds with the bitlines driven stiffly (design review, third round, checks
  after the round). An earlier form of the deck that measured the split change on the pair, drift
  included, gave 6.33 and 6.85 mV (22:33 and 22:35 UTC), which hid that drift. The plain slice
  gives 6.61 mV (mean -0.44 mV) over 40 seeds on the same deck (``signoff sim signoff/tavis_slice_plain.toml
  offset_plain --samples 40 --schematic --corner tt``, 23:04 UTC). The tail still
  charges through the mismatched input pair for the 2 ns between release and SAE.

Boost energy over its budget
----------------------------

This one is open. At tt, 1.8 V the boosted slice takes 247.0 fJ a sense against 78.0 fJ for
the plain slice, second of two reads at 80 mV (compare deck of ``make boost_sweep``,
2026-12-25 22:22 UTC, schematic), against about 28 fJ a slice for the boost in the read energy
budget. The chain's supply carries 134 fJ of it, 61 fJ of which charge the plate, and the latch
supply 26 fJ more than in the plain latch (metered copy of the same deck, 22:30 UTC).

- Cause: the plate and chain swing the full supply every sense, and a chain fast enough to
  put the plate edge near the tail's settling spends 73 fJ on its own gates, drains and
  crowbar current.
  The smallest capacitor of the sweep (1.5 x 1.5 um) still takes 218.5 fJ.
- What remains: at 16 slices the boost adds about 2.7 pJ a read in this form. A lower bound
  for the plate alone is C VDD squared, 44 fJ a slice at the nominal 13.5 fF.
- Update: the lean boost (0.4 of the chain widths, 0.15 um delay branch, same 3 x 2 um
  capacitor) takes 165.0 fJ a sense against 78.0 fJ, 87 fJ added, and keeps 10.4 % at 80 mV
  at ss_cold (``make boost_lean`` and the extra points of doc/tail_sweep.rst, "PMOS pair and a
  lean boost", 2026-12-25 23:32 and 23:38 UTC, schematic). The 0.15 um delay branch alone
  saved 20 fJ against 0.3 um. The boost is still about three times its budget.

Offset margin not found in the PMOS pair
----------------------------------------

Over 200 seeds at tt on the schematic the floating-bitline offset deck gives 8.01 mV with the
1/0.15 PMOS pair, against a design aim of about 7.3 mV that leaves room for extraction under
the 8 mV limit. Longer pairs were tried in both amplifiers, with the same seeds: 1/0.3 gives
8.28 mV and 0.42/0.3, the second cut's pair, 8.41 mV (``signoff sim signoff/tavis.toml offset
--samples 200 --schematic --corner tt -j 2``, 2026-12-25 23:12 and 23:22 UTC).

- Cause: the PMOS pair is not the main source. A longer or narrower pair regenerates more
  slowly, so the input pair's mismatch and its unequal pull on the floating latch nodes while
  the tail charges act for longer before the PMOS pair takes over.
- What remains: open. The 1/0.15 pair stays, as it gives the least sigma of the three. The
  margin has to come from the NMOS input pair (its area or its fingers) or from the time that
  the tail charges through it on the floating pair, which lies outside the PMOS candidates.
  With the lean boost the sigma is 7.35 mV over 40 seeds and 8.05 mV over 200 (same command,
  23:42 and 23:45 UTC).

Offset over its limit on the drawn slice
----------------------------------------

The clean-clone CI run at commit fbeaf87 (2026-12-26, started 00:59 UTC) found offset_sigma at
8.36 mV over its 40 seeds of the extracted slice, against 8 mV, with a mean of -6.05 mV. An
earlier run of the same bench on the drawing before the restore PMOS went to 1 um had given
7.16 mV. The seeds are the same, but every change of the drawing reorders the extracted devices
and so hands the mismatch draws to other devices, so two such runs are two samples of the same
spread, and the 200-seed figure of 8.05 mV on the schematic says where that spread lies.

- Cause: the 1 um2 input pair on floating bitlines. Between precharge release and SAE the tail
  still charges through the pair, and its mismatch pulls the floating latch nodes apart, so the
  floating-bitline bench reads about a millivolt more than the stiffly driven one did.
- Fix: the input pair at 1.5 um a finger (1.5 um2 a side), in both latches and in the drawing.
  Over 40 seeds at tt the offset is 5.17 mV on the schematic and 4.98 mV on the extracted slice,
  mean -7.88 mV (``signoff sim signoff/tavis.toml offset --samples 40``, 2026-12-26 01:53 UTC).
  The latch nodes grow to about 17 fF, which the energy and the latch-node split pay for.

Select sized without its drawn line
-----------------------------------

With both ports' positions taking the drawn slices, the read bench at tt (`signoff sim
signoff/tavis.toml read --corner tt`, 2026-12-25, started 23:44 UTC, extracted slices in the
schematic macro) found the mux barely open. The selected SEL0_N or SEL1_N reached its lowest
point of only 0.76 to 0.91 V before the trigger lifted it again, so the least latch-node split
was 11.9 mV and the largest 28.6 mV. The bitline split at SAE was 622 to 953 mV, the access
1.847 ns and the energy 9.23 pJ a read.

- Cause: the select pull-down was a 3 um NMOS on a 1.5 um stack device, sized on schematic
  slices, where it already stopped at 0.2 to 0.4 V. The drawn select line adds 2.3 fF
  (SEL0_N) and 1.9 fF (SEL1_N) a slice, about 35 fF over the 16 slices, to the 32 mux gates,
  and its 50 % point now came 240 to 250 ps after WLEN, about 50 ps before the trigger.
- First fix: an 8 um pull-down on an 8 um stack device and 4 and 2 um predrivers. The select
  then fell to -0.09 V with its 50 % point 170 to 190 ps after WLEN at tt, and the latch-node
  split came to 124.5 to 184.4 mV at tt and 96.0 to 135.8 mV at ss_cold, but 145.4 to
  242.6 mV at ff_hot (same bench, extracted slices, started 23:48, 23:53 and 23:58 UTC). The
  two 8 um stack gates on muxoff_n slowed the mux's closing to 97 ps after the trigger at tt
  (73 ps at ff_hot, 138 ps at ss_cold), and the latch nodes follow the bitlines all that time.
- Second attempt: the stack device at 3 um, to lighten muxoff_n, and the select pull-ups at
  10 um. At ff_hot (started 00:10 UTC) the mux closed 33 ps after the trigger and the
  latch-node split was 73.8 to 135.6 mV, but the select again stopped at 0.45 to 0.76 V, so
  the mux was only partly open and the split rested on the pull-down's strength.
- Fix: the 8 um pull-down on a 4 um stack device, 4 and 2 um predrivers and 10 um select
  pull-ups. The read bench with extracted slices gave the figures below (started 00:15 UTC
  at ss_cold, 00:20 at ff_hot and 00:24 at tt, 2026-12-26). Mux and wordline delays run from
  WLOFF_N falling, at 50 %, worst read. The select's lowest point is for the selected column.

======== ============= ============== ========== ============ ========== ==========
corner   latch split,  bitline split, select     wordline,    mux, ps    access, ns
         mV            mV             lowest, V  ps
======== ============= ============== ========== ============ ========== ==========
tt       81.0 to 138.8 501 to 739     0.06       80.9         70.6       1.752
ss_cold  83.0 to 119.6 612 to 751     -0.05      121.6        114.9      2.730
ff_hot   91.9 to 171.6 506 to 887     0.27       61.1         43.4       1.368
======== ============= ============== ========== ============ ========== ==========

- Still open: at ff_hot the trigger comes 250 ps after WLEN and cuts the select's fall at
  0.27 to 0.56 V, so the mux is not fully open there, and with it fully open (first fix) the
  split rose to 242.6 mV. The split window at all three corners now depends on the pull-down's
  strength. A mux fully open at every corner needs the select to fall before the wordline
  rises and a mux closing near 40 ps after the trigger, both ahead of a dummy-wordline trigger
  that comes earlier at ff_hot. The idle SEL1_N still rises to 1.87 V at tt over the 0.2 to
  0.5 ns after the clock edge, against 1.82 V on SEL0_N. The read bench does not save PCH_N,
  but the drawing couples SEL1_N to PCH_N with 0.79 fF a slice against 0.04 fF for SEL0_N,
  which points at PCH_N's rise at the clock edge. Energy is 9.14 pJ a read at tt, 7.36 at ss_cold and
  13.20 at ff_hot.
