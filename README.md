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

Every figure below is from the schematic (hand-written netlists with estimated wire loads,
and the port registers as kit transistors); nothing is extracted yet and the real-number
model is not built yet. Each figure names the run that made it:

- *CI run*: `.ci/run` on a clean clone with an empty HOME on 2026-12-25, whose `make test`
  ran `signoff run signoff/tavis.toml -j 4`, the whole configuration at every corner of its
  row (tt; ss_cold 1.62 V -40 C; ff_hot 1.98 V 125 C; sf_cold 1.62 V -40 C; fs_hot 1.62 V
  125 C).
- *slice run*: `signoff run signoff/tavis_slice.toml` in the same CI run, the tail row on the
  slice bench.

| row | limit | figure (worst corner) | source, run | status |
|---|---|---|---|---|
| access_a, read access port A | at most 3.5 ns, every corner | 3.194 ns (ss_cold); tt 2.066 ns | schematic, CI run, read bench | met on the schematic; extracted slice not drawn yet |
| access_b, read access port B | at most 3.5 ns, every corner | 3.195 ns (ss_cold); tt 2.068 ns | schematic, CI run, read bench | met on the schematic; extracted slice not drawn yet |
| split, bitline split at SAE | at least 60 mV, every corner | 443.5 mV (fs_hot); latch nodes 335.9 mV (sf_cold) | schematic, CI run, read bench | met; far above the 250 mV aim, SAE fires late |
| energy_a, energy per read, port A alone | at most 4 pJ at tt | 10.40 pJ | schematic, CI run, read bench | missed, pending |
| energy_b, energy per read, port B alone | at most 4 pJ at tt | 10.46 pJ | schematic, CI run, read bench | missed, pending |
| checkerboard, checkerboard on both ports | 0 bit errors, every corner | 0 at all five corners | schematic, CI run, pattern bench | met on the schematic |
| checkerboard_inverse (own row), inverse pattern | 0 bit errors, every corner | 0 at all five corners | schematic, CI run, pattern_inverse bench | met on the schematic |
| traffic_tt, mixed traffic at 100 MHz | 0 bit errors at tt | 0 | schematic, CI run, traffic bench | met |
| offset_sigma, sense offset | sigma at most 8 mV, 40 samples at tt | 4.147 mV (sigma of 40 seeded samples, tt) | schematic, CI run, offset bench | met on the schematic; extracted slice not drawn yet |
| tail_min, latch tail minimum | no lower than -0.35 V at 1.62 and 1.98 V, every corner | -0.231 V (ss_cold, 1.98 V) | schematic, CI run and slice run, tail bench | met on the schematic; extracted slice not drawn yet |
| read_margin, cell read noise margin | at least 120 mV in each of 20 samples, every corner | 281.9 mV (sf_cold, sample 18); the 100 samples of the five corners lie between 281.9 and 406.1 mV | schematic, CI run, rnm bench | met |
| boost_speedup (stretch) | at least 20 % at ss_cold, 40 mV | 14.1 % (boosted 165.1 ps, plain 192.2 ps) | schematic, CI run, react bench | missed; a stretch row gates nothing |
| highest unselected wordline | printed | 0.059 V (ff_hot) | schematic, CI run, pattern bench | printed |
| model_access | at most 10 % | none | the real-number model is not built yet | pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | the logic's bench and reset test are not built yet | pending |
| flow rows (setup and hold slack slow and fast, route violations) | no negative slack, 0 violations | none | the OpenROAD flow script is not built yet | pending |

Every row that misses or is not built yet stands, with its figure and reason, in
signoff/pending, which CI prints.

## Commands

    make read     # the main job: one read bench at tt, prints access, split, latch split and energy
    make test     # the tests: generated files, measurement tests, then signoff on both configurations

`make read` took 3 min 24 s of CPU time at tt on 2026-12-25. `.ci/run` installs what the project needs and calls
`make test`.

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

The project needs ngspice, Yosys with read_slang, Python 3 with numpy and pytest (see
requirements.txt), the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command, which
runs every bench at its corners and holds each figure to its limit. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

## Simulation cost

A macro run holds about 5 GB (ngspice's expanded listing shows a model of its own for each
of the 6,400 transistors), so CI runs four simulations at a time on 24 GB. Timed with `signoff sim`
on 2026-12-25, with up to four runs at once on 8 cores: the 10-cycle read took 3 min 36 s at
tt and 5 min 7 s at ss_cold (about 30 s per ss_cold cycle), and the 28-cycle pattern run about 11 minutes at tt. The CI run took 39 min 20 s of
wall time (`make test` 2355 s) and 133 CPU minutes. A second clean-clone CI run on
2026-12-25, at commit 376891d, gave the same figures; its `make test` took 2260 s.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file; tavis_array, tavis_port and tavis are written by scripts/gen_array.py and scripts/gen_macro.py |
| rtl/ | tavis_ctrl.sv, the port registers |
| benches/ | ngspice decks; benches/stim holds stimulus written by scripts/gen_stimulus.py |
| tavis_meas/ | raw-file reading, edge and delay measurement, worst-corner picks, the bench post-processing |
| tests/ | pytest tests; tests/cases holds the inputs that the project writes, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design failures; the datasheet is not written yet |
