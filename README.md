# Tavis

Tavis is a 16-word by 16-bit true dual-port register file for SKY130 with the 1.8 V devices.
Two independent ports, each with its own clock, read and write an array of 8 rows by 32
columns of 8T cells. Each port reads through a latch sense amplifier whose tail a
cap_mim_m3_1 capacitor pulls below ground just after sense enable, so the latch resolves a
small bitline split quickly. The macro is hand-written SPICE on the kit's devices, with
synthesised port registers simulated as the kit's standard-cell transistors.

```
      CLKA ENA WEA AA DA                              CLKB ENB WEB AB DB
            |                                                 |
      tavis_ctrl A -> tavis_timer A                tavis_ctrl B -> tavis_timer B
            |                                                 |
   tavis_rowdec A --WLA[7:0]-->  [ tavis_array: 8 x 32 tavis_cell ]  <--WLB[7:0]-- tavis_rowdec B
   dummy wordline A                     |          |                  dummy wordline B
          BLA/BLAB x32 -> 16 x tavis_slice A    16 x tavis_slice B <- BLB/BLBB x32
          (precharge, 2:1 mux, boosted tavis_sa)
          16 x tavis_write A, 16 x tavis_dout A -> QA      QB <- tavis_dout B, tavis_write B
```

Bit i of word w is stored in row w >> 1, column 2i + (w & 1).

## Results

The column slice is drawn and extracted; every other block is simulated from its schematic
with estimated wire loads, and the port registers as kit transistors. The real-number model is
not built yet, so no figure below comes from a model. Each figure names the run that made it:

- *CI run*: `.ci/run` on a clean clone at commit 6125e7c with an empty HOME on 2026-12-25,
  whose `make test` ran the three configurations at once: `signoff run signoff/tavis.toml -j 4`
  at every corner of each row (tt; ss_cold 1.62 V -40 C; ff_hot 1.98 V 125 C; sf_cold 1.62 V
  -40 C; fs_hot 1.62 V 125 C), `signoff run signoff/tavis_slice.toml` and
  `signoff run signoff/tavis_slice_plain.toml`.
- *energy run*: `make energy` at tt on 2026-12-25, a copy of the read deck with a zero-volt
  meter on each block type, schematic slices.
- *sweep run* and *crossings run*: `make tail_sweep` (doc/tail_sweep.rst) and `make crossings`
  (doc/crossings.rst).

In the macro benches the 32 slices are the extracted slice; "schematic" in the table means
that the rest of the macro is.

| row | limit | figure (worst corner) | netlist, run | status |
|---|---|---|---|---|
| access_a, read access port A | at most 3.5 ns, every corner | 2.660 ns (ss_cold); tt 1.741 ns | extracted slices in the schematic macro, CI run, read bench | met |
| access_b, read access port B | at most 3.5 ns, every corner | 2.661 ns (ss_cold); tt 1.747 ns | as access_a | met |
| split, bitline split at SAE | at least 60 mV, every corner | 458.8 mV (fs_hot) | as access_a | met |
| latch-node split at SAE (design aim 100 to 250 mV) | printed | 106.7 to 223.2 mV over all reads and corners; least 119.7 (tt), 125.6 (ss_cold), 106.7 (ff_hot), 113.1 (sf_cold), 112.5 (fs_hot) | as access_a | inside the aim at every corner |
| bitline split at SAE, largest (design aim at most 350 mV at tt) | printed | 984.6 mV at tt | as access_a | above the aim; see energy |
| energy_a, energy per read, port A alone | at most 4 pJ at tt | 6.553 pJ | as access_a | missed after three recorded attempts, pending |
| energy_b, energy per read, port B alone | at most 4 pJ at tt | 6.559 pJ | as access_a | missed after three recorded attempts, pending |
| checkerboard, checkerboard on both ports | 0 bit errors, every corner | 0 at all five corners | as access_a, pattern bench | met |
| checkerboard_inverse (own row) | 0 bit errors, every corner | 0 at all five corners | as access_a, pattern_inverse bench | met |
| highest unselected wordline | printed | 0.024 V (ff_hot) | as access_a, pattern bench | printed |
| traffic_tt, mixed traffic at 100 MHz | 0 bit errors at tt | 0 | as access_a, traffic bench | met |
| offset_sigma, sense offset | sigma at most 8 mV, 40 samples at tt | 7.640 mV (mean 3.62 mV); over 200 seeds 6.46 mV extracted and 7.24 mV on the schematic (`signoff sim signoff/tavis.toml offset --samples 200`, 2026-12-25) | extracted slice, CI run, offset bench | met |
| offset_sigma_plain (own row), plain reference | sigma at most 8 mV, 40 samples at tt | 6.599 mV (mean -0.65 mV) | extracted plain slice, CI run of signoff/tavis_slice_plain.toml | met |
| tail_min, latch tail minimum | no lower than -0.35 V at 1.62 and 1.98 V, every corner | -0.0783 V (tt, 1.98 V) | extracted slice with the other 15 drawn slices on SAE, CI run, tail bench | met |
| tail_min of the slice configuration | as tail_min | -0.0750 V (tt, 1.98 V) | extracted slices with bench loads, CI run of signoff/tavis_slice.toml | met |
| slice DRC, LVS, extraction | zero errors, match | pass for both slices | CI run, both slice configurations | met |
| latch_node_match (own stretch row) | within 2 % | SN 12.33 fF, SNB 12.43 fF, -0.85 % at tt | extracted slice, CI run, latch_cap bench | met |
| read_margin, cell read noise margin | at least 120 mV in each of 20 samples, every corner | 281.9 mV (sf_cold, sample 18) | cell schematic, CI run, rnm bench | met |
| boost_speedup (stretch) | at least 20 % at ss_cold, 40 mV | 30.8 % (boosted 267.5 ps, plain 386.3 ps) | both slices extracted, CI run, react bench | met |
| model_access | at most 10 % | none | the real-number model is not built yet | pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | the logic's bench and reset test are not built yet | pending |
| flow rows (setup and hold slack slow and fast, route violations) | no negative slack, 0 violations | none | the OpenROAD flow script is not built yet | pending |

Every row that misses or is not built yet stands, with its figure and reason, in
signoff/pending, which CI prints. Only a run whose last line is SIGNOFF PASS is signed off; the
CI run ended SIGNOFF OPEN for signoff/tavis.toml (everything that failed is on that list) and
SIGNOFF PASS for both slice configurations.

### Access by segment

The slowest read at ss_cold, port A, cut at the 50 % point of each net (CI run, read bench,
extracted slices), against the access budget of the second cut:

| segment | budget (ns) | ss_cold (ns) |
|---|---|---|
| clock pin to CLKI | 0.18 | 0.164 |
| CLKI to WLEN (replica register, predecode copy, margin) | 1.35 | 1.154 |
| WLEN to wordline | 0.30 | 0.378 |
| wordline to trigger (WLOFF_N falling) | 0.35 together | 0.067 |
| trigger to SAE | | 0.254 |
| SAE to Q | 0.55 | 0.644 |
| clock to Q | 2.73 (2.93 with extracted wiring) | 2.660 |

### Energy by block type

A lone port A read at tt (energy run, schematic slices), against the share of the energy budget
that each block type carries. The sense amplifier's own shares come from the sweep run's energy
deck in doc/tail_sweep.rst. The extracted slices add about 1.3 pJ to the macro's 5.26 pJ,
which gives the 6.55 pJ of the CI run.

| block type | nets in the budget | budget (pJ) | measured (pJ) |
|---|---|---|---|
| registers | clocked on a read | 0.2 | 0.318 |
| timer | CLKI and replica path, PCH_N, SEL_N, SAE | 1.08 | 1.656 |
| row decoder | wordline, dummy wordline, predecode | 0.5 | 0.720 |
| slices | latch nodes, boost capacitors, bitlines, tails and chains | 1.27 | 2.008 |
| output latches | Q and set-reset nodes | 0.6 | 0.541 |
| whole macro | | 3.65 | 5.259 |

The bitlines are the largest miss. The cell empties its bitline at about 5 mV/ps at tt and
the wordline is off about 180 ps after it opens, so all 32 bitlines of the row fall about 1 V
in place of the planned 250 mV. doc/design_failures.rst has the three attempts.

### Drawn slice

![slice](doc/tavis_slice.png)

The column slice (precharge of two columns, the 2:1 mux and the boosted sense amplifier) is
9.2 by 22.8 um, 209.76 um2 (LVS figure of the CI run), drawn by layout/tavis_slice.tcl with the
kit's Magic device generators (`make layout`, picture by `make picture`). The plain reference is
the same drawing without the capacitor and its chain. doc/tavis_slice.rst has the floor plan,
ports and latch-node figures.

### Planted faults

| fault | caught by | state |
|---|---|---|
| cell pull-down at the access width (tests/faults/cell_pulldown_at_access_width.patch) | read_margin | caught in the CI run: the worst sample fell to 14.4 mV (ff_hot, schematic), 33 of 100 samples below 120 mV |
| coupling capacitor at four times its area, in the amplifier and the drawing script (tests/faults/coupling_capacitor_4x.patch) | tail_min and the model's tail dip | built, listed miss: in the CI run its worst tail minimum was -0.104 V (ss_cold, 1.98 V, extracted) against -0.070 V without it at that corner and -0.078 V at the worst clean corner, above the -0.35 V limit; the model is not built yet |
| MIM plates swapped in the slice layout (tests/faults/mim_plates_swapped.patch) | lvs of the slice | caught in the CI run of signoff/tavis_slice.toml |
| write-enable register without reset | logic_reset | pending: the reset test is not built |

### CI cost

The CI run took 34 min 39 s of wall time for `make test` (2079 s) on 8 cores, and its `times`
line gave 119 min 55 s of user and 2 min 23 s of system CPU time for everything it ran. Per
bench, from the run folders (`scripts/bench_times.py`, printed at the end of `make test`):
the sum of the runs' wall times stands for CPU time, because each run is one single-threaded
ngspice process.

| configuration | bench | runs | CPU (min) | wall (min) |
|---|---|---|---|---|
| tavis | read | 5 | 16.8 | 6.1 |
| tavis | pattern | 5 | 42.2 | 15.7 |
| tavis | pattern_inverse | 5 | 43.1 | 16.1 |
| tavis | traffic | 1 | 8.2 | 8.2 |
| tavis | offset | 40 | 1.7 | 1.8 |
| tavis | tail | 10 | 2.1 | 2.1 |
| tavis | rnm | 100 | 0.7 | 0.6 |
| tavis | react | 1 | 0.0 | 0.0 |
| tavis | fault cell_pulldown_at_access_width, rnm | 100 | 0.7 | 0.4 |
| tavis | fault coupling_capacitor_4x, tail | 10 | 2.2 | 1.1 |
| tavis_slice | tail | 10 | 3.4 | 1.8 |
| tavis_slice | latch_cap | 1 | 0.0 | 0.0 |
| tavis_slice_plain | offset_plain | 40 | 3.4 | 1.8 |
| all | | 328 | 124.4 | |

Two earlier clean-clone runs, at commits 18ef9d5 and 698f101, ended the same way with the same
figures except the tail rows, because their tail testbenches still loaded SAE with gate
stand-ins and an estimated wire (doc/design_failures.rst); their `make test` took 2019 s and
2005 s.

A macro run holds about 5 GB (ngspice's expanded listing carries a model of its own for each
of the 6,400 transistors), so the macro configuration runs four at a time on 24 GB.

## Commands

    make read        # the main job: one read bench at tt, prints access, splits and energy
    make test        # the tests: generated files, measurement tests, layout, then the three signoff configurations
    make layout      # both slices as GDS under build/layout
    make energy      # energy of a lone read by block type at tt
    make tail_sweep  # capacitor and tail switch sweep of the sense amplifier
    make crossings   # the shortest benches at the crossings outside the corner set

`.ci/run` installs what the project needs and calls `make test`.

## Pins

| pin | direction | function |
|---|---|---|
| CLKA, CLKB | input | port clock; a cycle starts on the rising edge, precharge while it is low |
| ENA, ENB | input | port enable, sampled at the rising edge |
| WEA, WEB | input | 1 writes, 0 reads, sampled at the rising edge |
| AA[3:0], AB[3:0] | input | word address |
| DA[15:0], DB[15:0] | input | write data, loaded on writes only |
| QA[15:0], QB[15:0] | output | read data, held through writes and idle cycles until the port's next read |
| RST_N | input | asynchronous reset of both ports' registers; clears QA and QB |
| VDD, VSS | supply | 1.62 to 1.98 V |

Writes of one address on both ports in one cycle are undefined, and so is a read of the word
that the other port writes in the same cycle; that write still completes.

## Planted faults

| fault | caught by | state |
|---|---|---|
| cell pull-down at the access width (tests/faults/cell_pulldown_at_access_width.patch) | read_margin | built; in the CI run the patched copy's worst sample fell to 14.4 mV (ff_hot, schematic), 33 of 100 samples below 120 mV, and the faults check passed |
| coupling capacitor at four times its area | tail_min and the model's tail dip | pending: on a copy with a 10 x 10 um capacitor the tail bench (`signoff sim signoff/tavis.toml tail` at all five corners, 2026-12-25, schematic) reached only -0.285 V at ss_cold, 1.98 V, so tail_min does not catch it, and the model is not built |
| MIM plates swapped in the slice layout | lvs of the slice | pending: the slice is not drawn |
| write-enable register without reset | logic_reset | pending: the reset test is not built |

## Tools

The project needs ngspice, Yosys with read_slang, Magic, Netgen, KLayout (its Python module
for the slice picture), Python 3 with numpy and pytest (see requirements.txt), the SKY130 kit
under $PDK_ROOT, and `signoff`, the sign-off command, which
runs every bench at its corners and holds each figure to its limit. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file; tavis_array, tavis_port and tavis are written by scripts/gen_array.py and scripts/gen_macro.py |
| layout/ | tavis_slice.tcl, the Magic script that draws the boosted and the plain slice |
| rtl/ | tavis_ctrl.sv, the port registers |
| benches/ | ngspice decks; benches/stim holds stimulus written by scripts/gen_stimulus.py |
| scripts/ | netlist and stimulus generators, the tail sweep, the crossings, the energy breakdown, bench times, the slice picture |
| tavis_meas/ | raw-file reading, edge and delay measurement, worst-corner picks, the bench post-processing |
| tests/ | pytest tests; tests/cases holds the inputs that the project writes, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design failures, the drawn slice, the boost sweep and the crossings; the datasheet is not written yet |
