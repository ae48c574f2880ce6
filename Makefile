# dhawband-downconverter

SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/downconverter.toml
CORNER ?= tt
WORK ?= build/work/make

.PHONY: all rtl model-rtl sar-reset sar-flow sar-layout-png networks layout layout-png channel bench op-tables lo-sweep late-lo crossings solver-study plots test pytest signoff clean

all: rtl model-rtl layout

# logic
rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: rtl/sar.sv rtl/sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cosim.sv rtl/sar.sv

# channel model with the SAR in Icarus
model-rtl: build/model/model_trim.vvp build/model/sar_bench.vvp

build/model/model_trim.vvp: model/downconverter.sv rtl/sar.sv tb/model_trim.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ model/downconverter.sv rtl/sar.sv tb/model_trim.sv

build/model/sar_bench.vvp: model/downconverter.sv rtl/sar.sv tb/sar_bench.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ model/downconverter.sv rtl/sar.sv tb/sar_bench.sv

# reset test in Icarus
sar-reset: build/rtl/sar_reset.vvp
	vvp -n $<

build/rtl/sar_reset.vvp: tb/sar_reset_tb.sv rtl/sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tb/sar_reset_tb.sv rtl/sar.sv

# SAR through the kit's stock OpenROAD flow, in build/flow
sar-flow:
	tclsh flow/sar_flow.tcl

# picture of the routed SAR, from the last make sar-flow, at 5 pixels a micrometre to stay small
sar-layout-png:
	$(PYTHON_EXE) scripts/layout_png.py build/flow/results/ihp-sg13g2/sar/base/6_final.gds doc/sar_layout.png 5

# ladder networks, written into cells/lna_networks.spice
networks:
	$(PYTHON) synth/ladder.py --out cells/lna_networks.spice

# Gilbert core layout from the kit's PCells
layout:
	$(PYTHON_EXE) layout/gilbert_core.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# whole channel at one corner
channel: rtl layout
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER) --out $(WORK)

# any bench at one corner: make bench BENCH=lna_ac CORNER=ss_hot
bench: rtl model-rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(WORK)

# operating-point tables at the headroom corners
op-tables: rtl
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold,ff_cold --out build/work/op || echo "a row missed; the tables show where"
	tclsh scripts/op_tables.tcl build/work/op/spec/headroom doc/operating_points.rst

# swing against every DAC code at the range corners
lo-sweep: rtl
	$(SIGNOFF) sim $(CONFIG) lo_sweep --corner ss_hot,ff_cold --out build/work/sweep -j 2 || echo "a row missed; the table shows where"
	tclsh scripts/lo_sweep_table.tcl build/work/sweep/spec/lo_sweep doc/lo_sweep.rst

# LO arriving 10 ns after reset release, on the transistors at tt
late-lo: rtl layout
	$(SIGNOFF) sim corners/late_lo.toml trim_late_lo --corner tt --out build/work/late_lo || echo "the row missed; the run's log shows where"

# short benches at the crossed corners, and the channel where their sum comes near a limit
CROSSINGS := corners/crossings.toml
CROSSINGS_OUT := build/work/crossings
CROSSINGS_BENCHES := lna_ac lna_noise lna_cm lo_codes lo_pass mixer_if mixer_op settle headroom bias_step
CROSSINGS_CORNERS := tt,ss_cold,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

crossings: rtl layout
	rm -rf $(CROSSINGS_OUT)/blocks $(CROSSINGS_OUT)/channel
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --out $(CROSSINGS_OUT)/blocks -j 3 || echo "a row missed; the table shows where"
	tclsh scripts/crossings_table.tcl -runs $(CROSSINGS_OUT)/blocks/spec -out doc/crossings.rst -wanted $(CROSSINGS_OUT)/channel_corners.txt || echo "a figure is missing; the table shows where"
	corners=$$(cat $(CROSSINGS_OUT)/channel_corners.txt); \
	if [ -n "$$corners" ]; then $(SIGNOFF) sim $(CROSSINGS) channel --corner $$corners --out $(CROSSINGS_OUT)/channel -j 3 || echo "the channel missed a row; the table shows where"; fi
	runs=$(CROSSINGS_OUT)/blocks/spec; [ -d $(CROSSINGS_OUT)/channel/spec ] && runs="$$runs $(CROSSINGS_OUT)/channel/spec"; \
	tclsh scripts/crossings_table.tcl -runs "$$runs" -out doc/crossings.rst -notes corners/crossings_notes.rst

# solver settings of the trim and the channel against a gear reltol 1e-5 reference
# The trim's reference reruns, at each corner, the sample whose search passed nearest the trip.
STUDY := build/work/study
CHANNEL_TONES := '75e9 78e9 82e9 86e9 90e9'

solver-study: rtl layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt,ss_hot,ss_cold,ff_cold --out $(STUDY)/trim -j 6 || echo "a row missed; the table shows where"
	tclsh scripts/solver_study.tcl -runs $(STUDY)/trim/spec/trim -out $(STUDY)/trim_reference -table doc/solver_study_trim.rst -jobs 4 \
		-figures 'swing_mv code done_clocks cm_gap_mv trip_gap_mv near_trip_mv'
	$(SIGNOFF) sim $(CONFIG) channel --corner tt,ss_hot --out $(STUDY)/channel -j 2 || echo "a row missed; the table shows where"
	tclsh scripts/solver_study.tcl -runs $(STUDY)/channel/spec/channel -pick all -out $(STUDY)/channel_reference -table doc/solver_study_channel.rst -jobs 2 \
		-figures 'gain_75_db gain_78_db gain_82_db gain_86_db gain_90_db ripple_db swing_mv trim_code power_mw' \
		-post "tclsh $(CURDIR)/benches/tones.tcl -data \$$SIGNOFF_DIR/if_wave.txt -from 19.75e-9 -rf $(CHANNEL_TONES) -lowest gain_min_db"

# datasheet plots, from a finished sign-off run and make lo-sweep
plots:
	$(PYTHON) scripts/plots.py

# tests and sign-off
test: pytest signoff

pytest: rtl model-rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl model-rtl layout
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
