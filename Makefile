PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krel.toml
COSIM_DIR := build/cosim
COSIM := $(COSIM_DIR)/krel_cal_cosim.so
COSIM_TOP := krel_cal_cosim
RTL := rtl/krel_cal.sv rtl/krel_cal_cosim.sv $(wildcard rtl/sim/*.sv)

.PHONY: all sizes cosim sim test pytest signoff plots clean

all: sizes cosim layout

# GENERATED NETLIST
sizes: circuit/sizes.spice

circuit/sizes.spice: krel/synthesis.py circuit/biquad_src.spice circuit/biquad_mid.spice circuit/integ_load.spice \
		circuit/ota.spice circuit/negres.spice circuit/dac.spice circuit/buffer.spice circuit/replica.spice
	$(PYTHON) -m krel.synthesis

# LOGIC FOR D_COSIM
cosim: $(COSIM)

# vlnggen names its library after the first source ending in .v and exits 0 on a
# Verilator error. Our sources end in .sv, so we check for ".so" and rename it.
$(COSIM): $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module $(COSIM_TOP) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM_DIR)/.so || (cat $(COSIM_DIR)/vlnggen.log; exit 1)
	mv $(COSIM_DIR)/.so $(COSIM)

# MAIN JOB AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# TESTS AND SIGN-OFF
test: all pytest layout-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each to its verdict line. Both run before the status is
# taken, so that one failing configuration does not hide the other's report.
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

signoff:
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# DATASHEET PLOTS
# Reads the typical-corner runs of calibrate and main, so run those first.
plots:
	$(PYTHON) -m krel.plots

clean:
	rm -rf build

# DRAWN MIDDLE BIQUAD
# The schematic that LVS reads, the GDS, our own LU.b and wide-metal checks, and the picture.
DRAWN := circuit/biquad_mid_drawn.spice
DRAWN_GDS := build/layout/biquad_mid.gds

.PHONY: drawn layout layout-rules layout-plot

drawn: $(DRAWN)

$(DRAWN): layout/biquad_mid_netlist.py circuit/biquad_mid.spice circuit/ota.spice circuit/negres.spice circuit/sizes.spice
	$(PYTHON) layout/biquad_mid_netlist.py

layout: $(DRAWN)
	$(PYTHON) layout/biquad_mid.py

layout-rules: layout
	$(PYTHON) -m krel.layout_rules $(DRAWN_GDS)

layout-plot: layout
	klayout -zz -r layout/biquad_mid_plot.py -rd gds=$(DRAWN_GDS) -rd png=doc/plots/biquad_mid_layout.png

# CROSSINGS OF THE RANGES
# Each block's shortest bench once at the crossings of supply, temperature, process and
# passives, outside CI. The figures go in build/crossings/BENCH.CORNER.log and the table in
# doc/crossings.md is written from them.
CROSSING_CONFIG := crossings/krel_crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low slow_bcs fast_wcs slow_hot_high
CROSSING_BENCHES := ota bias buffer nodes comparator replica calibrate

.PHONY: crossings

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

# One run a target, so that make -j runs them side by side. A failed run leaves its log and
# is reported, and the other runs go on.
crossings: $(CROSSING_RUNS)

build/crossings/%.log: all
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
	  --out build/crossings/$* > $@.part 2>&1 \
	  || echo "$* failed, see $@"; mv $@.part $@
