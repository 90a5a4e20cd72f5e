Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported the faults they could show.
The plan was fixed for each, and no limit of the specification was eased.
A second reading of the plan added the cases S1 and S2. After the first circuit ran at every
corner, a reviewer who had no part in the plan read the netlists, benches and figures and
added T1 to T4, and the second cut was built against them. Once the model, the logic
testbenches and the port-register flow were built, a reviewer who had no part in them worked
the cases M1 to M4, L1 to L4 and F1 to F4 through them. C1 comes from the comparison of the
boosted and the plain slice. A third round, by reviewers who had no part in the second cut,
gave U1 to U14; the third cut of the read path answers U1 to U9, and U10 to U14 (the model's
block decks, the routed registers, the decks' known-answer tests and the datasheet) stay open
for the next cut. D1 concerns the documents alone.
Each case names the bench or run that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed WLEN delay after the clock lets the old row's wordline open for up to 50 ps at ss_cold, because register clock-to-Q and predecode take longer than the delay.
     - high
     - WLEN starts from a replica register on the same clock net (REP_Q against REP_OLD) through a copy of the A[3:2] predecode NOR and a margin chain.
     - pattern benches (``wl_unselected_max_v``), with r, r^1 and A[3:2] steps back to back
   * - R2
     - SAE at a fixed delay after WLEN moves the split by 100 to 170 mV for a 10 ps mismatch, below 60 mV at fs_hot or sf_cold.
     - high
     - SAE is set from a dummy wordline driven by a copy of the row gate and wordline driver into the same gate and wire load.
     - read bench ``split_mv`` and ``latch_split_mv``
   * - R3
     - The latch decides on its own nodes behind the PMOS mux, which trail the bitlines.
     - high
     - Mux sized for 1 kOhm or less at ss_cold, and the offset bench applies its split on the bitlines through the mux.
     - read bench ``latch_split_mv``; offset bench
   * - R4
     - A write on one port couples a 70 to 180 mV step into a neighbouring bitline of the other port.
     - high
     - Track order BLA, BLAB, VSS, BLBB, BLB, mirrored per column; the array generator writes the neighbour coupling capacitors.
     - pattern benches, write on one port beside a read of the adjacent row of the same column on the other
   * - R5
     - Q changes on writes, because the open mux drags a latch node low while the write driver pulls its bitline.
     - medium
     - Mux selects are on only within WLEN of a read cycle, and the output latch inputs are gated by SAE.
     - traffic bench, Q held across read, write, idle and read
   * - R6
     - Energy per read near 4.3 pJ at tt.
     - high
     - The read wordline closes at SAE, data registers load only on writes, and energy is taken with the other port's clock stopped.
     - read bench ``energy_a_pj`` and ``energy_b_pj``
   * - R7
     - CI time of about 80 minutes on 8 cores.
     - medium
     - Cells are preloaded by ``.ic``, the runs are split into parallel benches, and the macro runs are kept short.
     - CI time recorded in the README
   * - R8
     - Read margin of the worst of 20 seeded samples at 113 to 127 mV with a pull-down of 2.5 access widths.
     - medium
     - Pull-down of three access widths with access L of 0.18 um.
     - rnm bench, 20 samples at every corner
   * - R9
     - The drawn slice would get no DRC, LVS or extraction in a models configuration.
     - high
     - The slice has its own analog configuration with the tail row.
     - ``signoff/tavis_slice.toml``
   * - R10
     - A logical checkerboard interleaved by A[0] is not a physical checkerboard.
     - low
     - The pattern is generated from the physical column map.
     - pattern benches
   * - S1
     - In a physical checkerboard every word holds all ones or all zeros, so swapped address or data lines read back the same data and pass.
     - high
     - The traffic bench preloads 16 distinct words, no two bit positions alike, and reads all of them through both ports; each port writes four words whose bit columns are all sixteen 4-bit codes, and each written word is read back.
     - traffic bench ``bit_errors`` (row traffic_tt); ``tests/test_bench_programs.py`` replays the traffic program with every pair of address lines and every pair of data inputs or outputs of either port swapped, and each swap changes a checked read
   * - S2
     - Within 24 cycles the checkerboard and its inverse can't be written and read on both ports, so some row is never read by one port.
     - medium
     - Two runs per corner, one for each polarity, each writing all 16 words (half per port, halves exchanged between runs) and reading all 16 on both ports.
     - pattern and pattern_inverse benches (rows checkerboard and checkerboard_inverse); ``tests/test_bench_programs.py`` checks that each run reads all 16 words on both ports and that the write halves are exchanged
   * - T1
     - Energy at tt with the plan's sizes is 4.3 to 4.7 pJ against the 4 pJ limit: the bitlines go on falling for three stages after SAE, the latch nodes are 30 fF, PCH_N and the timer nets are large, and all 16 output latches toggle.
     - high
     - Energy budget rebuilt net by net (3.65 pJ). One trigger from the dummy wordline turns the mux and the wordlines off, the latch node is about 12 fF with 1 um2 a side in the input pair, the mux devices are 1.5 um, precharge is minimum, the D registers sit behind a kit clock gate and the output latch puts one gate a bit on SAE. The limit is still missed, because the cell empties its bitline at about 5 mV/ps and the wordline can't close within 70 ps of opening; the row stands in the pending list with its attempts.
     - ``make energy`` (breakdown by block type against the budget); read bench ``energy_a_pj`` and ``energy_b_pj`` in the CI run
   * - T2
     - The tail dip is not a capacitive divider, because the input pair and the reversed tail switch restore the tail within the plate edge. A divider rule sizes the capacitor below the kit's minimum and predicts a dip six times too deep, and the four-times capacitor fault would stay uncaught.
     - high
     - Capacitor, tail switch and chain sized from a tail sweep (capacitor at 1 and 4 times, switch at 1 and 1/4, ss at -40 C and 1.98 V, ff at -40 C and 1.98 V with high MIM capacitance). The four-times capacitor is planted in the amplifier and the drawing script alike and stays in as a listed miss, and no boost slip in the sweep reaches -0.35 V, so no second one is planted.
     - ``make tail_sweep`` (doc/tail_sweep.rst); the coupling_capacitor_4x fault run of tail_min in the CI run; ``make crossings`` for MIM against MOS skew
   * - T3
     - A trigger from a dummy wordline with no wire resistance fires 0.26 to 0.39 ns after the wordline at ss_cold, while the latch-node window of 100 to 250 mV is only 45 to 110 ps wide; the dummy runs early because all its channels sit at VDD, and no read reads one row on both ports.
     - medium
     - Freeze, then sense. Two NAND2 gates on the dummy wordline turn the mux selects off and the row gates off through a wordline-off input at the top of each row gate's stack, and SAE follows on the frozen split. Half the dummy's access channels are at VSS, and the read bench reads one row on both ports.
     - read bench at all five corners (``latch_split_mv``, ``latch_split_max_mv``, ``split_mv``, access by segment) in the CI run
   * - T4
     - CI time: 133 CPU minutes in 39 minutes, and the plan's 180 CPU minutes would pass its own ceiling before the second cut's new work.
     - medium
     - At most 150 CPU minutes in all. The three configurations run at once, the faults rerun only short benches (tail, rnm, LVS), and each bench's CPU and wall time is printed at the end of ``make test``.
     - the clean-clone CI run, whose bench times and CPU time the README records
   * - M1
     - The model at ss_cold, where its tau is furthest off: the transistor reaction is not a straight line in ln(split), so the fitted reaction is 51 ps slow at 40 mV and 27 ps fast at 160 mV.
     - low
     - No change to the equations. The access error stays at 2.75 % there (3.97 % at sf_cold, the worst corner), and the bench also prints the model's reaction at the very splits of the transistor figures.
     - model bench (row model_access) at every corner in the CI run; doc/model.rst
   * - M2
     - The model's split does not follow I_CELL or C_BL: TAU_MUX is solved from the port deck's latch-node split, so halving or doubling the cell current leaves the split at 151.10 mV at ss_cold.
     - medium
     - Stated in doc/model.rst: the split at a corner is measured, and the equations cannot predict the split of another column. The circuit faults still move it, because the port deck measures the patched circuit.
     - model bench; the model fault entries (coupling_capacitor_4x_model, cell_pulldown_at_access_width_model)
   * - M3
     - The reaction fit gave an effective swing V_SWING of 1.26 to 460 V, a parameter with no physical meaning.
     - low
     - The reaction is written as a common-mode delay T_CM plus TAU ln(VDD / 2 / split), which gives the same times.
     - model bench; ``tests/test_model.py``
   * - M4
     - The model's reaction was printed at the nominal splits while the transistors ran 4 to 5 % above them.
     - low
     - The bench prints the model at the measured splits beside the transistor figures.
     - model bench (``model_react_at_that_split_*``)
   * - L1
     - A register that has no asynchronous reset but is loaded by the running clock (rep_old on a plain falling edge) passes the reset test, because the first check comes after three clock edges and the clocks always run during reset.
     - medium
     - The reset test checks every output right after reset asserts, before any clock edge, and asserts and releases reset with both clocks stopped. The edit above now gives 2 unknown outputs.
     - logic bench (row logic_reset); the we_register_without_reset fault
   * - L2
     - A read in flight when reset asserts can load Q after the reset, and neither testbench saw it (QA = 0x3333 with RST_N low).
     - medium
     - The logic testbench asserts reset 0.3 ns after a read edge on both ports and checks that Q stays 0 while reset is held and after its release. With the model's reset guard removed it reports 11 failures.
     - logic bench (row logic_bench)
   * - L3
     - A consistent swap of two address bits in the port registers is invisible to reads and writes, which move together.
     - low
     - The logic testbench checks A, WE and D in the port registers against what each edge sampled. A swap of A[1:0] in tavis_ctrl gives 356 failures. The physical column map is checked by the transistor pattern benches.
     - logic bench (row logic_bench); pattern benches
   * - L4
     - Reset released in the middle of a clock-high phase, late in it, and in the low phase.
     - medium
     - Covered as it stood: the reset test releases reset 2.5 and 4 ns into the high phase and 1.5 ns into the low phase, and checks every output at each edge of both clocks after each release.
     - logic bench (row logic_reset)
   * - F1
     - The first flow let every register output settle within the 5 ns high phase. Routed, its rep_q arrived 2.77 ns after the clock pin at the slow corner, behind three delay buffers and 1.32 ns of clock tree, which would add about 1.9 ns to the read access (an estimate from static timing, not simulated).
     - high
     - Output budgets taken from the macro and counted from CLKI: 1.067 ns for A, EN, WE and the replica register (arrival at ss_cold plus the access margin, less 0.2 ns for unextracted wiring) and 4.147 ns for D. Only the gated D clock gets a tree. Three recorded attempts in doc/design_failures.rst.
     - flow bench (row flow_setup_slow, 0.0125 ns at commit 1aaa3b3)
   * - F2
     - Hold at the fast corner with the 5 % derate, where inputs may change right at the clock edge.
     - medium
     - Checked: the flow repairs hold at the fast corner with a 0.1 ns margin, and the worst hold slack is 0.12 ns (a[1] to its register).
     - flow bench (row flow_hold_fast)
   * - F3
     - Nothing holds rep_q to arrive no earlier than A, EN and WE. In the reviewed flow it was later by only 0.11 ns at the slow corner and 0.02 ns at the fast one.
     - low
     - No change. The replica path adds a predecode copy and a margin chain after rep_q, which cover a few tens of picoseconds of skew.
     - pattern benches (``wl_unselected_max_v``), with the synthesised registers
   * - F4
     - The flow works in build/flow, not in its signoff run folder, so two runs in one checkout would overwrite each other.
     - low
     - No change. The folder is emptied at the start of every run, and CI runs the flow once.
     - flow bench
   * - C1
     - The react testbench started its one sense from a tail set to 0 V, which let the boosted slice pre-amplify its split while the tail charged, and gave 30.8 % against the 3.7 % of a read that follows a precharge.
     - high
     - The react testbench measures the second of two reads 9 ns apart. The stretch row boost_speedup is missed and printed so, and doc/design_failures.rst records the cause.
     - react bench (row boost_speedup); ``make compare`` (doc/compare.rst)
   * - U1
     - The boost loses at the macro's own split: second of two reads at ss_cold, extracted, +3.7 % at 40 mV and -8.0 % at 80 mV, because the chain's last PMOS was back at 0.42 um, so the plate rose inside precharge and pumped the floating tail, and the falling tail dragged the plate before its edge.
     - high
     - One-shot plate drive: SAE through two inverters to a NAND2 whose second input is SAE delayed through two more, so the plate falls after the tail switch has emptied the tail and is restored while SAE and the switch are still on. 1/0.15 PMOS pair and 3 um tail switch in both latches. Chain sized by the second-sense sweeps (``make boost_sweep``, ``make boost_lean``, doc/tail_sweep.rst) for the least energy that keeps a speed-up at the macro's split. Extracted, ss_cold, react bench of 2026-12-26 00:55 UTC: 13.1 % at 40 mV, 6.8 % at the macro's least latch split (83 mV); tail before SAE 0.873 V against 0.926 V plain, so the tail is no longer pumped. In the macro the boost does not pay: with plain slices in every position the read at ss_cold is about 20 ps faster and 2.1 pJ cheaper (``make compare_macro``, doc/compare_macro.rst). The stretch row stays missed and listed.
     - react bench (rows boost_speedup, figure speedup_least_pct); ``make compare``; ``make compare_macro`` (doc/compare.rst)
   * - U2
     - The freeze captured the latch split but not the bitlines: the wordline fell 106 to 157 ps after the trigger and the bitlines swung up to 985 mV at tt.
     - high
     - Each wordline has its own 6 um pull-down on a freeze net made from the trigger; the select drivers were resized for the drawn select lines. Extracted, tt: wordline down 81 ps and mux off 71 ps after the trigger, largest bitline split 739 mV (read bench, 2026-12-26 00:30 UTC). The trigger comes while the wordline is still rising, with the bitline already about 0.4 V down, so the 40 ps and 350 mV aims are missed and listed in signoff/pending.
     - read bench (figures freeze_a_wordline_ps, freeze_a_mux_ps, split_max_mv)
   * - U3
     - Energy 6.55 pJ against 4 pJ, and a net-by-net estimate above 4 pJ even with the boost removed.
     - high
     - The fourth attempt took the bitline equalisers out, the mux to 1 um and froze the wordlines, but the one-shot boost, the 3 um tail switch, the 1 um PMOS pair and the redrawn latch nodes added more than that saved: 8.52 pJ at tt with the extracted slices. The row stays pending with the fourth attempt and the net-by-net lower bound in doc/design_failures.rst ("Read energy, fourth attempt").
     - read bench (rows energy_a, energy_b); ``make energy``
   * - U4
     - Regeneration limited by the minimum 0.42/0.3 PMOS pair.
     - medium
     - 1/0.15 pair in both latches. With the 1 um2 input pair the offset over 200 seeds on the schematic with floating bitlines was 8.05 mV, and neither 1/0.3 (8.28 mV) nor 0.42/0.3 (8.41 mV) did better; the CI run at fbeaf87 then missed the row at 8.36 mV. The input pair went to 1.5 um a finger, which gives 4.98 mV over the row's 40 seeds on the extracted slice (2026-12-26 01:53 UTC). The 200-seed figure of this pair has not been run.
     - offset bench (row offset_sigma); ``signoff sim signoff/tavis.toml offset --samples 200 --schematic``
   * - U5
     - The stretch row timed each slice from its own SAE and measured at 40 mV only.
     - medium
     - Both slices hang on one SAE net from a copy of the timer's SAE driver, with the port's other 14 slices and 16 output-latch SAE gates as load, and the bench prints the speed-up at 40 mV and at the macro's least latch split. The macro read once with the boosted slices and once with the plain slice in all 32 positions, same timer, is ``make compare_macro``.
     - react bench; ``make compare_macro`` (doc/compare.rst)
   * - U6
     - Two abutting slices failed the kit's KLayout DRC at the seam (nsdm.1, psdm.1).
     - high
     - Taps run edge to edge and every diffusion stays at least 0.315 um from the side edges. The two-slice arrays tavis_slice_x2 and tavis_slice_b_x2 are listed as cells, so DRC sees the seam; both pass.
     - drc of signoff/tavis_slice.toml and signoff/tavis_slice_b.toml
   * - U7
     - Port B's 16 positions used port A's slice, whose bitline pins sit on port A's tracks.
     - high
     - One script with one parameter draws tavis_slice on the outer tracks and tavis_slice_b on the inner tracks; port B's positions take tavis_slice_b, which has its own configuration of kind analog with its own tail row (tail_min_b).
     - signoff/tavis_slice_b.toml; read bench (access_b_ns on the drawn port B slices)
   * - U8
     - Precharge release put 7 to 13 mV of systematic error on the bitline pairs, and the offset bench drove the bitlines from stiff sources.
     - high
     - Each column's precharge and mux under its own column, SN and SNB crossing once as a metal 3 pair, PCH_N to the latch-node precharge on metal 4. Every aggressor but PCH_N on port B (0.048 fF) and the bitlines themselves (0.012 to 0.066 fF) is within 0.02 fF on both slices (listed). The offset bench floats the bitlines through precharge release and puts the split on with a charge pulse: sigma 4.98 mV and mean -7.88 mV over 40 seeds on the extracted slice with the 1.5 um input pair, against the 0.5 mV aim for the mean (listed).
     - latch_cap and inner_coupling benches of both slice configurations; offset bench
   * - U9
     - No usable LEF: labels were not ports and no configuration listed a LEF.
     - medium
     - Ports are made with class and use (VDD power, VSS ground, signals with their direction); Magic writes a LEF for each slice, and the slice configurations list it, so the lef check runs.
     - lef of the three slice configurations
   * - D1
     - The documents read as if fs_hot checkerboard writes held in cells with mismatch, and left out the load on Q behind the access time and the reset after power-up.
     - medium
     - The datasheet and README state all three.
     - no bench
