# Helvane IF VGA: build, tests and sign-off
CONFIG  := signoff/vga.toml
RTL     := rtl/helvane_seq.sv rtl/helvane_seq_cosim.sv
VVP     := build/rtl/helvane_seq_cosim.vvp
PYTHON  ?= python3

.PHONY: all build test whole signoff flow crossings tone-levels plots datasheet-figures model-records clean

all: build test

build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# pytest, numpy and matplotlib come from PyPI when the machine lacks them
test: build
	$(PYTHON) -c "import pytest, numpy, matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib
	$(PYTHON) -m pytest -q tests

# Whole circuit at typical: the main job
whole: build extracted
	bash scripts/whole.sh

signoff: build
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

flow:
	bash flow/run_flow.sh

# Shortest benches at the crossings of the ranges, outside CI
crossings: build extracted
	bash scripts/crossings.sh

# Tone levels of the test steps, from the whole circuit at typical
tone-levels: build extracted
	$(PYTHON) scripts/tone_levels.py

# Datasheet curves and tables from the last signoff run; COMMIT names the commit it built
plots: layout
	$(PYTHON) scripts/plots.py
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py

# Long records on the model at every corner, outside CI (about 64 CPU-minutes)
model-records: extracted
	$(PYTHON) scripts/model_records.py

datasheet-figures:
	$(PYTHON) scripts/datasheet_figures.py --commit $(COMMIT)

clean:
	rm -rf build

# Core layout from the kit's PCells, written to build/layout/vga_core.gds
.PHONY: layout extracted
# The kit's PCell library writes a preprocessed module under a fixed name in the
# temporary folder and deletes it afterwards, so two builds at once (the planted
# faults run side by side) each get a folder of their own.
layout:
	tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py; \
	status=$$?; rm -rf $$tmp; exit $$status

# Magic's extraction of the core, with each transistor's fingers merged into one
# device as the kit's model describes a multi-finger PCell; the benches simulate it
extracted: layout
	signoff extract signoff/core.toml vga_core
	$(PYTHON) layout/reduce_netlist.py build/extracted/vga_core.spice build/extracted/vga_core_merged.spice
