NGSPICE ?= ngspice
PYTHON ?= python3

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sirocco_cosim.so
COSIM_SOURCES := rtl/sirocco_cosim.sv rtl/sirocco_ctrl.sv

.PHONY: all netlists layout picture crossed pair-codes cosim test convert check signoff clean

# A whole-converter run holds about 2.5 GB while ngspice expands its netlist, so no more convert
# runs simulate at once than there are cores and memory for (benches/convert.py waits for one of
# these slots). The sign-off runs take twice as many jobs: the specification's rows put the two
# convert runs without mismatch at ss_cold and ff_hot behind the model and drift runs, and with
# one job a slot they started only after two thirds of the whole run.
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/^MemAvailable:/ {print int($$2 / 2600000)}' /proc/meminfo)
CONVERT_SLOTS := $(shell j=$(CORES); m=$(MEMORY_JOBS); [ $$m -lt $$j ] && j=$$m; [ $$j -lt 1 ] && j=1; echo $$j)
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $(CONVERT_SLOTS) )))
export SIROCCO_CONVERT_SLOTS := $(CONVERT_SLOTS)

all: cosim

# GENERATED NETLISTS

netlists:
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/gen_controller_inc.py

# LAYOUT

# The drawn slice pair, from the devices in analog/slice_core.spice.
layout:
	$(PYTHON) tools/draw_slice_pair.py

# The picture in doc/ is committed; remake it after a change of the layout.
picture: layout
	$(PYTHON) tools/plot_slice_pair.py

# CO-SIMULATION LIBRARY

# Benches load the controller from build/cosim/sirocco_cosim.so, so
# @COSIM_LIB@ in benches/controller.inc becomes that file's absolute path.
cosim: $(COSIM_LIB)
	$(PYTHON) tools/check_cosim_ports.py $(COSIM_DIR)/sirocco_cosim_obj_dir benches/controller.inc

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is passed through a link of that name. Benches hold RST_N low from
# time zero, which is no edge to Verilator, so --x-initial-edge is needed for
# the asynchronous reset to act before the first clock edge.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/sirocco_cosim.sv $(COSIM_DIR)/sirocco_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --x-initial-edge --top-module sirocco_cosim \
	  sirocco_cosim.v ../../rtl/sirocco_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not produce $@"; exit 1; }

# TESTS AND SIGN-OFF

test:
	$(PYTHON) -m pytest -q tests

# The whole converter at the typical corner, the main job while designing.
convert: cosim
	signoff sim signoff/sirocco.toml convert --corner tt --samples 0

# The drawn pair's configuration runs beside the converter's on two more jobs, because its runs
# are short and would otherwise wait for the converter's last run. It keeps the normal priority:
# at nice 10 its pair runs got no core beside the convert runs and timed out.
PAIR_JOBS ?= 2
signoff: cosim layout
	@mkdir -p build
	@signoff run signoff/slice_pair.toml -j $(PAIR_JOBS) > build/slice_pair.signoff.log 2>&1 & pair=$$!; \
	echo "signoff run signoff/sirocco.toml"; signoff run signoff/sirocco.toml -j $(SIGNOFF_JOBS); converter=$$?; \
	wait $$pair; drawn=$$?; \
	echo "signoff run signoff/slice_pair.toml"; cat build/slice_pair.signoff.log; \
	test $$converter -eq 0 && test $$drawn -eq 0

check: cosim layout test signoff

# Block benches at the crossed corners, outside CI; results go in doc/corners.rst.
CROSSED := ss_cold_typical_rc,ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc
CROSSED_HOLD := $(CROSSED),tt_hot_low_supply,ss_hot_low_supply
# The droop deck holds about 2.1 GB, so its runs take the convert runs' memory slots.
crossed: cosim layout
	signoff sim benches/crossed.toml droop --corner $(CROSSED_HOLD) -j $(CONVERT_SLOTS) --out build/signoff/crossed.droop
	signoff sim benches/crossed.toml model --corner $(CROSSED) --samples 2 -j $(CONVERT_SLOTS) --out build/signoff/crossed.model
	signoff sim benches/crossed_pair.toml pair --corner $(CROSSED) --samples 2 -j $(CONVERT_SLOTS) --out build/signoff/crossed.pair

# Offsets of the drawn pair at five fixed trim codes, the trim step and range as drawn;
# outside CI, run after a change of the layout.
pair-codes: layout
	signoff sim benches/pair_codes.toml codes --corner tt,ss_cold,ff_hot --samples 0 -j $(SIGNOFF_JOBS) --out build/signoff/pair_codes

# HOUSEKEEPING

clean:
	rm -rf $(COSIM_DIR)
