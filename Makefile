PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds the sky130A kit)
endif
# Yosys's abc hangs where TMPDIR is a long path; a short one serves.
export TMPDIR := /tmp

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := $(HD)/spice/sky130_fd_sc_hd.spice
CTRL_PINS := CLK RST_N EN WE A0 A1 A2 A3 $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,D$(i)) \
	EN_Q WE_Q A0_Q A1_Q A2_Q A3_Q $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,D$(i)_Q) \
	REP_Q REP_OLD VDD VSS

.PHONY: all netlists stimulus generated ctrl layout picture test pytest signoff read model model_tail_fit tail_sweep boost_sweep boost_lean energy energy_nets column crossings compare compare_macro datasheet_plots logic flow budgets clean

all: ctrl

# CONTROL LOGIC
ctrl: build/tavis_ctrl.spice

build/tavis_ctrl.v: rtl/tavis_ctrl.sv
	mkdir -p build
	yosys -q -l build/tavis_ctrl.yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $<; synth -top tavis_ctrl; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  splitnets -ports -format __; opt_clean -purge; stat -liberty $(LIBERTY); \
	  write_verilog -noattr -noexpr $@"

build/tavis_ctrl.spice: build/tavis_ctrl.v scripts/verilog_to_spice.py signoff/tavis.toml
	$(PYTHON) scripts/verilog_to_spice.py $< $(CELLS) "$(CTRL_PINS)" $@
	@# Every kit cell the netlist uses must be a listed kit cell, or signoff drops its transistors.
	@for cell in $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $@ | sort -u); do \
	  grep -q "name = \"$$cell\"" signoff/tavis.toml || { echo "$$cell is not a [[cell]] of signoff/tavis.toml"; rm -f $@; exit 1; }; \
	done

# SLICE LAYOUT
# Port A's and port B's slices, the plain reference and the two-slice arrays, drawn by one
# Magic script, which also writes each slice's LEF.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(foreach cell,tavis_slice tavis_slice_b tavis_slice_plain tavis_slice_x2 tavis_slice_b_x2,build/layout/$(cell).gds)

layout: $(LAYOUT)

$(LAYOUT): layout/tavis_slice.tcl
	rm -f $(LAYOUT)
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/magic.log 2>&1 < /dev/null
	@for gds in $(LAYOUT); do test -s $$gds || { echo "$$gds not written, see build/layout/magic.log"; exit 1; }; done

# Picture of the slice for the documentation (committed)
picture: build/layout/tavis_slice.gds build/layout/tavis_slice_b.gds
	$(PYTHON_EXE) scripts/slice_png.py build/layout/tavis_slice.gds doc/tavis_slice.png
	$(PYTHON_EXE) scripts/slice_png.py build/layout/tavis_slice_b.gds doc/tavis_slice_b.png

# GENERATED NETLISTS AND STIMULUS (committed)
netlists:
	$(PYTHON) scripts/gen_array.py -o spice/tavis_array.spice
	$(PYTHON) scripts/gen_macro.py

stimulus:
	$(PYTHON) scripts/gen_stimulus.py

# The committed generated files must be what their generators write now.
generated: netlists stimulus
	git diff --exit-code -- spice benches/stim

# MAIN JOB: one read at tt
read: ctrl
	signoff sim signoff/tavis.toml read --corner tt

# MODEL
# The model bench at tt: block decks, the model in Icarus and one macro read of both ports.
model: ctrl layout
	signoff sim signoff/tavis.toml model --corner tt

# Fit of the model's tail conductance scale to the boost sweep's eight rows (schematic decks
# under build/model_tail_fit).
model_tail_fit:
	$(PYTHON) scripts/model_tail_fit.py

# BOOST SWEEP
# Tail dip and speed-up with the capacitor at 1 and 4 times and the tail switch at 1 and 1/4,
# and the amplifier's energy at tt; 14 ngspice runs, three at a time, under build/tail_sweep.
tail_sweep:
	$(PYTHON) scripts/tail_sweep.py

# Second of two reads with the one-shot plate drive: plate strength, pulse width, tail switch
# and capacitor against speed-up at 40 and 80 mV (ss_cold), tail minimum at 1.98 V and energy
# per sense at tt; 54 ngspice runs, two at a time, under build/boost_sweep.
boost_sweep:
	$(PYTHON) scripts/boost_sweep.py

# The PMOS pair candidates with the design chain, and the chain and capacitor scaled down for
# the least added energy per sense; 48 ngspice runs, two at a time, under build/boost_lean.
boost_lean:
	$(PYTHON) scripts/boost_sweep.py --set lean --out build/boost_lean

# CROSSINGS
# The shortest benches at the crossings of the specification's ranges outside the corner set:
# two reads, four tail runs, two read-margin sets and six schematic tail decks with the MIM
# set apart from the transistor corner, recorded in doc/crossings.rst.
crossings: ctrl layout
	$(PYTHON) scripts/crossings.py

# BOOSTED AGAINST PLAIN
# Both extracted slices at ss_cold and tt: reaction against latch-node split, energy per sense,
# offset and area; eight decks, three at a time, under build/compare, recorded in doc/compare.rst.
compare: layout
	$(PYTHON) scripts/compare.py

# The macro read at ss_cold with the boosted slices, as signed off, and again with the plain
# slice in all 32 positions, same timer and stimulus; two macro runs under build/compare_macro.
compare_macro: ctrl layout
	$(PYTHON) scripts/compare_macro.py --corner ss_cold

# DATASHEET FIGURES (committed)
# Access against corner from a signoff run's values.csv, reaction against split and the tail
# waveform from make compare, and the model's reaction points when MODEL names a model run.
VALUES ?= build/runs/read/spec/values.csv
VALUES_RUN ?= signoff sim signoff/tavis.toml read --out build/runs/read, extracted slices in the schematic macro
MODEL ?=
MODEL_RUN ?=

datasheet_plots:
	$(PYTHON) scripts/datasheet_plots.py --values $(VALUES) --values-run "$(VALUES_RUN)" \
	  --compare build/compare/compare.csv $(if $(MODEL),--model $(MODEL) --model-run "$(MODEL_RUN)") --out doc

# ENERGY BY BLOCK TYPE
# The read bench at tt with a zero-volt meter on each block type's supply and on the array,
# and the energy stimulus: the read program, then two lone writes per port (180 ns, one run).
energy: ctrl
	$(PYTHON) scripts/energy_breakdown.py build
	$(PYTHON) scripts/run_deck.py build/energy/energy.sp --corner tt
	$(PYTHON) scripts/energy_breakdown.py report build/decks/energy.tt/energy.raw

# The same with the extracted slices of a read run (SLICES, its netlists folder) and every net of
# port A saved, for the net-by-net table: capacitance from the netlists, swing from the run.
SLICES ?= build/runs/read/netlists
energy_nets: ctrl
	$(PYTHON) scripts/energy_breakdown.py build --slices $(SLICES)
	$(PYTHON) scripts/net_energy.py build --slices $(SLICES) --deck build/energy/energy_extracted.sp
	$(PYTHON) scripts/run_deck.py build/energy/energy_nets.sp --corner tt
	$(PYTHON) scripts/energy_breakdown.py report build/decks/energy_nets.tt/energy_extracted.raw
	$(PYTHON) scripts/net_energy.py report build/decks/energy_nets.tt/energy_extracted.raw

# COLUMN
# Frozen read, write and precharge restore of one slice; sf_cold is the hardest write.
column:
	for corner in tt ss_cold sf_cold; do $(PYTHON) scripts/run_deck.py benches/column.sp --corner $$corner || exit 1; done

# LOGIC
# The testbench and the reset test around the model in Icarus, then the stock OpenROAD flow
# on tavis_ctrl under build/flow.
logic:
	$(PYTHON) scripts/logic_bench.py

flow:
	flow/run.sh

# OUTPUT BUDGETS
# Arrival of the read-side register outputs in a read at ss_cold and the time a write needs
# after its data at sf_cold, behind the budgets in flow/constraint.sdc.
budgets: ctrl
	$(PYTHON) scripts/port_budgets.py

# TESTS
test: generated pytest signoff

pytest: ctrl
	$(PYTHON) -m pytest -q tests

# A macro run holds about 5 GB (the kit's models are copied per transistor), so
# four at a time fit in 24 GB.
JOBS ?= 4

# The slice configurations run beside the macro's, one core each with their own logs, and all
# four verdicts are printed and must pass or stand open.
signoff: ctrl layout
	mkdir -p build
	signoff run signoff/tavis_slice.toml -j 1 > build/signoff_slice.log 2>&1 & slice=$$!; \
	signoff run signoff/tavis_slice_b.toml -j 1 > build/signoff_slice_b.log 2>&1 & slice_b=$$!; \
	signoff run signoff/tavis_slice_plain.toml -j 1 > build/signoff_slice_plain.log 2>&1 & plain=$$!; \
	signoff run signoff/tavis.toml -j $(JOBS); main=$$?; \
	wait $$slice; slice=$$?; wait $$slice_b; slice_b=$$?; wait $$plain; plain=$$?; \
	cat build/signoff_slice.log build/signoff_slice_b.log build/signoff_slice_plain.log; \
	echo "verdicts: tavis $$main, tavis_slice $$slice, tavis_slice_b $$slice_b, tavis_slice_plain $$plain"; \
	test $$main -eq 0 && test $$slice -eq 0 && test $$slice_b -eq 0 && test $$plain -eq 0
	$(PYTHON) scripts/bench_times.py build/signoff

clean:
	rm -rf build
