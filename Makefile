# dhawband-downconverter

SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/downconverter.toml
CORNER ?= tt
WORK ?= build/work/make

.PHONY: all rtl sar-reset networks layout layout-png channel bench op-tables lo-sweep plots test pytest signoff clean

all: rtl layout

# logic
rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: rtl/sar.sv rtl/sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cosim.sv rtl/sar.sv

# reset test in Icarus
sar-reset: build/rtl/sar_reset.vvp
	vvp -n $<

build/rtl/sar_reset.vvp: tb/sar_reset_tb.sv rtl/sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tb/sar_reset_tb.sv rtl/sar.sv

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
bench: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(WORK)

# operating-point tables at the headroom corners
op-tables: rtl
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold,ff_cold --out build/work/op || echo "a row missed; the tables show where"
	tclsh scripts/op_tables.tcl build/work/op/spec/headroom doc/operating_points.rst

# swing against every DAC code at the range corners
lo-sweep: rtl
	$(SIGNOFF) sim $(CONFIG) lo_sweep --corner ss_hot,ff_cold --out build/work/sweep -j 2 || echo "a row missed; the table shows where"
	tclsh scripts/lo_sweep_table.tcl build/work/sweep/spec/lo_sweep doc/lo_sweep.rst

# datasheet plots, from a finished sign-off run and make lo-sweep
plots:
	$(PYTHON) scripts/plots.py

# tests and sign-off
test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
