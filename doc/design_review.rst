Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported the faults they could show.
The plan was fixed for each, and no limit of the specification was eased.
A second reading of the plan added the last two cases (S1 and S2).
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
