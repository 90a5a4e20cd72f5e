# Tavis

Tavis is a 16-word by 16-bit true dual-port register file for SKY130 with the 1.8 V devices.
The datasheet is doc/datasheet.rst.
Two independent ports, each with its own clock, read and write an array of 8 rows by 32
columns of 8T cells. Each port reads through a latch sense amplifier whose tail a
cap_mim_m3_1 capacitor pulls below ground just after sense enable. The boost does not pay in
this macro: at the macro's own latch-node split it makes the latch alone about 7 % faster at
the slow corner, but the macro read about 20 ps slower with it than with plain slices and a
read cost 43 % more (doc/compare_macro.rst, a run with the earlier 1 um input pair). The macro is hand-written SPICE on the kit's devices, with
synthesised port registers simulated as the kit's standard-cell transistors.

```
      CLKA ENA WEA AA DA                              CLKB ENB WEB AB DB
            |                                                 |
      tavis_ctrl A -> tavis_timer A                tavis_ctrl B -> tavis_timer B
            |                                                 |
   tavis_rowdec A --WLA[7:0]-->  [ tavis_array: 8 x 32 tavis_cell ]  <--WLB[7:0]-- tavis_rowdec B
   dummy wordline A                     |          |                  dummy wordline B
          BLA/BLAB x32 -> 16 x tavis_slice    16 x tavis_slice_b <- BLB/BLBB x32
          (precharge, 2:1 mux, boosted tavis_sa; port A's and port B's drawings)
          16 x tavis_write A, 16 x tavis_dout A -> QA      QB <- tavis_dout B, tavis_write B
```

Bit i of word w is stored in row w >> 1, column 2i + (w & 1).

## Results

Both ports' column slices are drawn and extracted; every other block is simulated from its
schematic with estimated wire loads, and the port registers as kit transistors. Only the
model_access row involves the real-number model, which it holds against the transistors. Each
figure names the run that made it:

- *CI run*: `.ci/run` on a clean clone at commit 4c5e906 with an empty HOME on 2026-12-26,
  whose `make test` ran the four configurations at once: `signoff run signoff/tavis.toml -j 4`
  at every corner of each row (tt; ss_cold 1.62 V -40 C; ff_hot 1.98 V 125 C; sf_cold 1.62 V
  -40 C; fs_hot 1.62 V 125 C), and `signoff run` of signoff/tavis_slice.toml (port A's slice),
  signoff/tavis_slice_b.toml (port B's slice) and signoff/tavis_slice_plain.toml.
- *energy run*: `make energy` and `make energy_nets` at tt (doc/design_failures.rst, "Read
  energy, fourth attempt").
- *sweep runs*: `make boost_sweep` and `make boost_lean` (doc/tail_sweep.rst), schematic.
- *compare runs*: `make compare` and `make compare_macro` (doc/compare.rst,
  doc/compare_macro.rst), extracted slices.

In the macro benches port A's 16 slices are the extracted tavis_slice and port B's the
extracted tavis_slice_b; "schematic" in the table means that the rest of the macro is.

| row | limit | figure (worst corner) | netlist, run | status |
|---|---|---|---|---|
| access_a, read access port A | at most 3.5 ns, every corner | 2.705 ns (ss_cold); tt 1.734 ns | extracted slices in the schematic macro, CI run, read bench | met |
| access_b, read access port B | at most 3.5 ns, every corner | 2.700 ns (ss_cold); tt 1.737 ns | as access_a | met |
| split, bitline split at SAE | at least 60 mV, every corner | 395.1 mV (fs_hot) | as access_a | met |
| latch-node split at SAE (design aim: six offset sigmas plus the mean, about 60 mV, at most 200 mV) | printed | least 72.9 (tt), 73.4 (ss_cold), 83.0 (ff_hot), 36.4 (sf_cold), 88.1 (fs_hot); largest 150.1 mV | as access_a | under the aim at sf_cold, listed in signoff/pending |
| bitline split at SAE, largest (design aim at most 350 mV at tt) | printed | 727.6 mV at tt | as access_a | above the aim, listed |
| freeze, trigger to wordline down and to mux off (design aim 40 ps) | printed | 80.9 and 70.5 ps at tt, 121.6 and 114.9 ps at ss_cold | as access_a | above the aim, listed |
| energy_a, energy per read, port A alone | at most 4 pJ at tt | 8.887 pJ | as access_a | missed after four recorded attempts, which the locked limits list as out of reach; signoff 1.6c reads each of those records as a file name, finds no such file and reports an error, so the row stays open; pending with its lower bound |
| energy_b, energy per read, port B alone | at most 4 pJ at tt | 8.872 pJ | as access_a | as energy_a |
| checkerboard, checkerboard on both ports | 0 bit errors, every corner | 0 at all five corners with cells without mismatch; with cell mismatch, writes at fs_hot fail in some cells | as access_a, pattern bench | met |
| checkerboard_inverse (own row) | 0 bit errors, every corner | 0 at all five corners with cells without mismatch; with cell mismatch, writes at fs_hot fail in some cells | as access_a, pattern_inverse bench | met |
| highest unselected wordline | printed | 0.021 V (ff_hot) | as access_a, pattern bench | printed |
| traffic_tt, mixed traffic at 100 MHz | 0 bit errors at tt | 0 | as access_a, traffic bench | met |
| offset_sigma, sense offset | sigma at most 8 mV, 40 samples at tt | 4.98 mV (mean -7.88 mV) | extracted slice with floating bitlines, CI run, offset bench | met |
| offset_sigma_plain (own row), plain reference | sigma at most 8 mV, 40 samples at tt | 6.22 mV (mean -9.68 mV) | extracted plain slice, CI run of signoff/tavis_slice_plain.toml | met |
| tail_min, latch tail minimum | no lower than -0.35 V at 1.62 and 1.98 V, every corner | -0.0515 V (sf_cold, 1.98 V) | extracted slice with the other 15 drawn slices on SAE, CI run, tail bench | met |
| tail_min of port A's slice configuration | as tail_min | -0.0494 V (sf_cold, 1.98 V) | extracted slices with bench loads, CI run of signoff/tavis_slice.toml | met |
| tail_min_b (own row), port B's slice | as tail_min | -0.0497 V (sf_cold, 1.98 V) | as above, CI run of signoff/tavis_slice_b.toml | met |
| slice DRC (with the two-slice arrays), LVS, extraction, LEF | zero errors, match | pass for port A's, port B's and the plain slice | CI run, the three slice configurations | met |
| latch_node_match (own stretch row) | within 2 % | port A SN 17.15 fF, SNB 16.72 fF, 2.59 %; port B 0.76 % | extracted slices, CI run, latch_cap benches | port A misses the 2 % aim (stretch, printed), listed |
| read_margin, cell read noise margin | at least 120 mV in each of 20 samples, every corner | 281.9 mV (sf_cold, sample 18) | cell schematic, CI run, rnm bench | met |
| boost_speedup (stretch) | at least 20 % at ss_cold, 40 mV | 13.0 % (boosted 369.7 ps, plain 425.1 ps); 5.3 % at 83 mV, the least latch-node split before the input pair went to 1.5 um (73.4 mV in this run) | both slices extracted on one SAE net, second of two reads, CI run, react bench | missed, printed and listed |
| model_access, model against the transistor macro | at most 10 %, every corner | 2.52 % (sf_cold); tt 1.14 % | model in Icarus against one read of both ports on the macro with extracted slices, CI run, model bench | met |
| logic_bench, self-checking testbench | 0 failures | 0 | model and tavis_ctrl RTL in Icarus, CI run, logic bench | met |
| logic_reset, unknown outputs after reset | 0 | 0 | as logic_bench | met |
| flow_setup_slow, flow_setup_fast | no negative slack | 0.0125 ns slow, 0.6380 ns fast | routed tavis_ctrl from the stock OpenROAD flow at 10 ns with a 5 % derate, timed with the kit's slow and fast Liberty and the route's own parasitics, CI run, flow bench | met |
| flow_hold_slow, flow_hold_fast | no negative slack | 0.5545 ns slow, 0.1195 ns fast | as flow_setup_slow | met |
| flow_route | 0 detailed-route violations | 0 | as flow_setup_slow | met |

Every row that misses or is not built yet stands, with its figure and reason, in
signoff/pending, which CI prints. Only a run whose last line is SIGNOFF PASS is signed off; the
CI run ended SIGNOFF OPEN for signoff/tavis.toml (everything that failed is on that list) and
SIGNOFF PASS for the three slice configurations.

### Access by segment

The slowest read at ss_cold, port A, cut at the 50 % point of each net (CI run, read bench,
extracted slices), against the third cut's access budget:

| segment | budget (ns) | ss_cold (ns) |
|---|---|---|
| clock pin to CLKI | 0.17 | 0.164 |
| CLKI to WLEN (replica register, predecode copy, margin) | 1.15 | 1.162 |
| WLEN to wordline | 0.35 | 0.387 |
| wordline to trigger (WLOFF_N falling) | 0.30 together | 0.074 |
| trigger to SAE | | 0.229 |
| SAE to Q | 0.60 | 0.690 |
| clock to Q | 2.57 (aim at most 2.8 with the extracted slices) | 2.705 |

### Energy by block type

A lone port A read at tt, by block type, with the schematic slices (`make energy`, started
2026-12-26 00:29 UTC) and with the extracted slices of a read run (`make energy_nets`, started
00:34 UTC, on the slice netlists of a read run of 00:24 UTC, before the plate's restore PMOS
went from 0.42 to 1 um and the input pair from 1 to 1.5 um a finger), against the third cut's
budget:

| block type | nets in the budget | budget (pJ) | schematic slices (pJ) | extracted slices (pJ) |
|---|---|---|---|---|
| registers | clocked on a read | 0.2 | 0.319 | 0.320 |
| timer | CLKI and replica path, PCH_N, SEL_N, SAE | 1.12 | 1.884 | 2.375 |
| row decoder | wordline, dummy wordline, predecode, freeze | 0.7 | 1.003 | 1.005 |
| slices | latch nodes, boost plates and chains, bitlines, tails | 1.3 | 2.774 | 4.876 |
| output latches | Q and set-reset nodes | 0.45 | 0.545 | 0.548 |
| whole macro | | 3.77 | 6.542 | 9.144 |

The boost (plate, chain and the capacitor's share of the tails) is the largest share, about
2.6 pJ of the extracted 9.14 pJ, and the drawn slices add 2.6 pJ over the schematic macro. The
net-by-net table and the lower bound of this topology, 8.3 pJ at its present sizes and about
5.2 pJ without the boost, are in doc/design_failures.rst ("Read energy, fourth attempt"), so
4 pJ needs a change of topology. The energy row stays pending with its four attempts.

### Drawn slices

![slice](doc/tavis_slice.png)

Each port has its own drawing of the column slice (precharge of two columns, the 2:1 mux and
the boosted sense amplifier), made by layout/tavis_slice.tcl with the kit's Magic device
generators (`make layout`, pictures by `make picture`): tavis_slice for port A on the outer
bitline tracks and tavis_slice_b for port B on the inner ones (doc/tavis_slice_b.png). Both are
9.2 by 28.475 um (LEF outline) and 273.36 um2 by the LVS figure of signoff, which counts the
wells 0.2 um past each side; the plain reference is 193.20 um2 (slice runs of 2026-12-26
ending 01:42 to 01:52 UTC). Two-slice arrays of each are signed off for DRC
at the seam, and each slice has a LEF. doc/tavis_slice.rst has the floor plan, the ports and
the couplings of every aggressor to the two lines of each pair.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and the row it names is
run again at every corner on that copy.

| fault | entry, row | what it moves | state |
|---|---|---|---|
| cell pull-down at the access width (tests/faults/cell_pulldown_at_access_width.patch) | cell_pulldown_at_access_width, read_margin | the cell's read margin | caught in the CI run: the worst sample fell to 14.4 mV (ff_hot, schematic), 33 of 100 samples below 120 mV |
| the same patch | cell_pulldown_at_access_width_model, model_access | the model's cell current and split | listed miss: the model follows the patched cell through its block decks, so its access error stays between 0.25 and 2.37 % over the corners |
| coupling capacitor at four times its area, in the amplifier and the drawing script (tests/faults/coupling_capacitor_4x.patch) | coupling_capacitor_4x, tail_min | the tail minimum | listed miss: its worst tail minimum was -0.0559 V (sf_cold, 1.98 V, extracted) against -0.0515 V without it, far above the -0.35 V limit |
| the same patch | coupling_capacitor_4x_model, model_access | the model's tail dip | listed miss: the model's access error stays between 0.71 and 3.78 % at four corners; at ff_hot the model bench stopped, because the plate-edge measure found no fall through 90 % of the patched plate's swing |
| MIM plates swapped in the slice layout (tests/faults/mim_plates_swapped.patch) | mim_plates_swapped, lvs of the slice | the slice's netlist | caught in the CI run of signoff/tavis_slice.toml |
| write-enable register left out of reset (tests/faults/we_register_without_reset.patch) | we_register_without_reset, logic_reset | we_q of both ports after reset | caught in the CI run: 44 unknown outputs after reset |

All fault figures are from the fault runs of the CI run. Its faults check of
signoff/tavis.toml caught cell_pulldown_at_access_width and we_register_without_reset and found
the other three to be the listed misses, and that of signoff/tavis_slice.toml caught
mim_plates_swapped.

### CI cost

The CI run took 36 min 35 s of wall time, 2192 s of it for `make test`, on 8 cores, and its
`times` line gave 134 min 54 s of user and 4 min 4 s of system CPU time for everything it ran,
139 min in all against the 150 min allowed. The pattern benches take steps of up to 200 ps,
which cut them by an eighth at tt (7.1 against 6.4 min, same bit errors) to make room for port
B's slice configuration.

A later clean-clone run with an empty HOME, at commit 27b1ffa on 2026-12-26, ran the same
decks: the commits between them change only documents and the locked limits' out-of-reach
records. It took 56 min 48 s of wall time, 3394 s of it for `make test`, and 210 min 30 s of
user and 5 min 20 s of system CPU time, 216 min in all, so it missed the 150 min allowed, and
the CI cost is listed in signoff/pending. Each bench that ran for a minute or more took 1.2 to
2.5 times its CPU time at 4c5e906 (table below). On the same machine, with nothing else
running, `signoff sim signoff/tavis.toml read --corner tt` (extracted slices in the schematic
macro) took 4 min 12 s of user time and gave this README's tt figures of the read bench to
the last digit, where the read bench at 4c5e906 took 3.1 min a corner on average: the later
machine was slower.

Per bench, from the run folders (`scripts/bench_times.py`, printed at
the end of `make test`): a deck run is one single-threaded ngspice process, so its wall time
stands for its CPU time; the model and flow benches run two processes at a time and print
their own CPU time, which is counted. Wall is the span from the first run's start to the last
run's end.

| configuration | bench | runs | CPU at 4c5e906 (min) | wall at 4c5e906 (min) | CPU at 27b1ffa (min) | wall at 27b1ffa (min) |
|---|---|---|---|---|---|---|
| tavis | read | 5 | 15.7 | 5.8 | 25.0 | 9.1 |
| tavis | pattern | 5 | 38.7 | 13.7 | 58.6 | 21.1 |
| tavis | pattern_inverse | 5 | 36.6 | 12.9 | 56.8 | 19.9 |
| tavis | traffic | 1 | 8.4 | 8.4 | 12.5 | 12.5 |
| tavis | offset | 40 | 3.9 | 4.0 | 4.7 | 4.8 |
| tavis | tail | 10 | 3.2 | 2.3 | 7.9 | 5.4 |
| tavis | rnm | 100 | 0.9 | 0.4 | 1.2 | 0.4 |
| tavis | react | 1 | 0.3 | 0.3 | 0.5 | 0.5 |
| tavis | model | 5 | 5.6 | 1.4 | 9.2 | 2.1 |
| tavis | logic | 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| tavis | flow | 1 | 1.1 | 0.9 | 1.5 | 1.3 |
| tavis | fault cell_pulldown_at_access_width, rnm | 100 | 1.6 | 0.8 | 2.1 | 1.1 |
| tavis | fault cell_pulldown_at_access_width_model, model | 5 | 5.2 | 3.2 | 7.1 | 4.3 |
| tavis | fault coupling_capacitor_4x, tail | 10 | 6.0 | 3.2 | 11.0 | 5.7 |
| tavis | fault coupling_capacitor_4x_model, model | 5 | 5.4 | 3.3 | 7.2 | 4.2 |
| tavis | fault we_register_without_reset, logic | 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| tavis_slice | tail | 10 | 4.7 | 2.4 | 8.4 | 4.5 |
| tavis_slice | latch_cap, inner_coupling | 2 | 0.2 | 0.2 | 0.7 | 0.7 |
| tavis_slice_b | tail | 10 | 4.7 | 2.5 | 10.3 | 5.5 |
| tavis_slice_b | latch_cap, inner_coupling | 2 | 0.3 | 0.3 | 0.7 | 0.7 |
| tavis_slice_plain | offset_plain | 40 | 6.3 | 3.2 | 7.4 | 3.8 |
| all | | 359 | 148.8 | | 233.0 | |

The sum of the table lies above the `times` figure because several runs share the machine and
their wall times stretch. An earlier clean-clone run at commit fbeaf87, with the 1 um input
pair, took 143 min of CPU and ended SIGNOFF FAIL on offset_sigma (8.36 mV), which led to the
1.5 um pair (doc/design_failures.rst, "Offset over its limit on the drawn slice").

A macro run holds about 5 GB (ngspice's expanded listing carries a model of its own for each
of the 6,400 transistors), so the macro configuration runs four at a time on 24 GB.

## Commands

    make read        # the main job: one read bench at tt, prints access, splits and energy
    make test        # the tests: generated files, measurement tests, layout, then the four signoff configurations
    make layout      # the port A, port B and plain slices and the two-slice arrays, GDS and LEF under build/layout
    make model       # the model bench at tt: block benches, the model in Icarus, one macro read
    make logic       # the logic testbench and the reset test in Icarus
    make flow        # the stock OpenROAD flow on tavis_ctrl at the slow and fast corners
    make energy      # energy of a lone read and a lone write by block type at tt
    make energy_nets SLICES=DIR  # the same with the extracted slices of a read run, net by net, with the lower bound
    make compare     # boosted against plain amplifier, extracted, at ss_cold and tt (doc/compare.rst)
    make compare_macro    # one macro read at ss_cold with the boosted slices and again with plain ones
    make boost_sweep # second-sense sweep of the plate drive, pulse, tail switch and capacitor
    make boost_lean  # PMOS pair candidates and the lean one-shot chains
    make datasheet_plots  # the datasheet's curves from a named signoff run and the compare run
    make tail_sweep  # capacitor and tail switch sweep of the sense amplifier
    make crossings   # the shortest benches at the crossings outside the corner set
    make budgets     # the register output arrivals and write time behind the flow's budgets
    make model_tail_fit   # the fit of the model's tail conductance to the boost sweep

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
| RST_N | input | asynchronous reset of both ports' registers; clears QA and QB. Assert it once after power-up, before the first enabled cycle. |
| VDD, VSS | supply | 1.62 to 1.98 V |

Writes of one address on both ports in one cycle are undefined, and so is a read of the word
that the other port writes in the same cycle; that write still completes.

## Tools

The project needs ngspice, Yosys with read_slang, Icarus Verilog, OpenROAD with the stock
OpenROAD-flow-scripts flow under $FLOW_HOME, Magic, Netgen, KLayout (its Python module for the
slice picture), Python 3 with numpy, pytest and matplotlib (see requirements.txt), the SKY130 kit
under $PDK_ROOT, and `signoff`, the sign-off command, which runs every bench at its corners and
holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file; tavis_array, tavis_port and tavis are written by scripts/gen_array.py and scripts/gen_macro.py |
| layout/ | tavis_slice.tcl, the Magic script that draws port A's, port B's and the plain slice and the two-slice arrays, with their LEF |
| rtl/ | tavis_ctrl.sv, the port registers, and tavis_model.sv, the real-number model |
| flow/ | the OpenROAD flow script, design configuration and constraints of tavis_ctrl |
| benches/ | ngspice decks; benches/stim holds stimulus written by scripts/gen_stimulus.py, benches/model the model's block decks, benches/logic the logic testbenches |
| scripts/ | generators, the model bench, the logic runner, the sweeps, the comparison, the energy breakdown, the datasheet figures, bench times |
| tavis_meas/ | raw-file reading, edge and delay measurement, worst-corner picks, the bench post-processing, the model's fits |
| tests/ | pytest tests; tests/cases holds the inputs that the project writes, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, the model, the comparison, the design review, design failures, the drawn slice, the boost sweep and the crossings |
