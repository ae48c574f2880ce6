# dhawband-downconverter

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/downconverter.toml
CORNER ?= tt
WORK ?= build/work/make

.PHONY: all rtl networks channel bench test pytest signoff clean

all: rtl

# logic
rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: rtl/sar.sv rtl/sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cosim.sv rtl/sar.sv

# ladder networks, written into cells/lna_networks.spice
networks:
	$(PYTHON) synth/ladder.py --out cells/lna_networks.spice

# whole channel at one corner
channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER) --out $(WORK)

# any bench at one corner: make bench BENCH=lna_ac CORNER=ss_hot
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(WORK)

# tests and sign-off
test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
