PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krel.toml
COSIM_DIR := build/cosim
COSIM := $(COSIM_DIR)/krel_cal_cosim.so
COSIM_TOP := krel_cal_cosim
RTL := rtl/krel_cal.sv rtl/krel_cal_cosim.sv $(wildcard rtl/sim/*.sv)

.PHONY: all sizes cosim model flow sim test pytest signoff plots clean

all: sizes cosim model layout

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

# VERILOG-A MODEL
MODEL := build/model/krel_filter.osdi

model: $(MODEL)

$(MODEL): model/krel_filter.va
	mkdir -p build/model
	openvaf model/krel_filter.va -o $@ > build/model/openvaf.log 2>&1 || (cat build/model/openvaf.log; exit 1)

# CALIBRATION LOGIC THROUGH THE STOCK FLOW
# The sign-off runs it as the bench flow. This target runs it alone.
flow:
	bash flow/run.sh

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
# Reads the run folders of one sign-off (calibrate at five corners, main at tt), by default
# this tree's, and names the run on each plot.
RUNS ?= build/signoff/krel/spec
RUN ?= this tree's sign-off

plots:
	$(PYTHON) -m krel.plots $(RUNS) "$(RUN)"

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

# CALIBRATION AT THE ENDS OF THE RANGES
# calibrate alone at 1.08 and 1.32 V, 0 and 105 C, for tt, ss and ff, outside CI. The figures
# go in build/crossings/calibrate.CORNER.log, as for the crossings above.
ENDS := $(foreach process,tt ss ff,$(foreach supply,108 132,$(foreach end,cold hot,$(process)_$(supply)_$(end))))

.PHONY: ends

ends: $(foreach corner,$(ENDS),build/crossings/calibrate.$(corner).log)

# LONG RECORDS ON THE MODEL
# The Verilog-A model characterised at each corner, then its 64-code sweep, its THD and its
# two-tone IM3 at the corner's lock code, outside CI. The runs go in build/records, the tables
# in build/records/tables.md and the plots in doc/plots.
RECORD_CORNERS := tt ss_cold ff_hot ss_hot ff_cold
RECORD_KINDS := sweep thd im3
RECORD_PARAMETERS := $(foreach corner,$(RECORD_CORNERS),build/records/model.$(corner).log)
RECORD_RUNS := $(foreach kind,$(RECORD_KINDS),$(foreach corner,$(RECORD_CORNERS),build/records/$(kind).$(corner).json))

.PHONY: records

# Naming the characterisation logs here keeps make from deleting them as intermediate files
records: $(RECORD_PARAMETERS) build/records/tables.md

build/records/tables.md: $(RECORD_RUNS) krel/model_records.py
	$(PYTHON) -m krel.model_records report > build/records/report.log

# One characterisation a corner, so that make -j runs them side by side. The log is moved
# into place only when the run succeeds.
build/records/model.%.log: build/model/krel_filter.osdi
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) model --corner $* --out build/records/model.$* > $@.part 2>&1 \
	  || (cat $@.part; exit 1)
	mv $@.part $@

build/records/sweep.%.json: build/records/model.%.log krel/model_records.py
	$(PYTHON) -m krel.model_records sweep $*

build/records/thd.%.json: build/records/model.%.log krel/model_records.py
	$(PYTHON) -m krel.model_records thd $*

build/records/im3.%.json: build/records/model.%.log krel/model_records.py
	$(PYTHON) -m krel.model_records im3 $*

# WIRING RESISTANCE OF THE DRAWN CELL
# The lead wiring of the middle biquad extracted with wire resistance (records/krel_rc.toml),
# then calibrate at tt and ss_hot with the cell extracted so and, for comparison, with
# capacitance only (signoff/krel.toml), outside CI. The runs go in build/wiring and
# doc/wiring_record.md is written from their figures.
WIRING_CORNERS := tt ss_hot
WIRING_RUNS := $(foreach kind,rc c,$(foreach corner,$(WIRING_CORNERS),build/wiring/calibrate.$(kind).$(corner).log))
WIRING_CONFIG_rc := records/krel_rc.toml
WIRING_CONFIG_c := signoff/krel.toml
WIRING_LEADS := x4p x4n v2p v2n

.PHONY: wiring-record

wiring-record: build/wiring/leads.log $(WIRING_RUNS)
	@cat build/wiring/leads.log
	@grep -H "locked_code\|edge_mhz\|ripple_db" $(WIRING_RUNS)

# Fails when a lead reaches the limit
build/wiring/leads.log: all krel/wiring.py
	mkdir -p build/wiring
	$(SIGNOFF) extract $(WIRING_CONFIG_rc) biquad_mid --to build/wiring/extracted \
	  > build/wiring/extract.log 2>&1 || (cat build/wiring/extract.log; exit 1)
	$(PYTHON) -m krel.wiring build/wiring/extracted/biquad_mid.spice $(WIRING_LEADS) > $@.part \
	  || (cat $@.part; exit 1)
	mv $@.part $@

# One run a target, so that make -j2 runs two side by side. The log is moved into place only
# when the run succeeds.
build/wiring/calibrate.%.log: all
	mkdir -p build/wiring
	$(SIGNOFF) sim $(WIRING_CONFIG_$(basename $*)) calibrate --corner $(subst .,,$(suffix $*)) \
	  --samples 0 --out build/wiring/calibrate.$* > $@.part 2>&1 || (cat $@.part; exit 1)
	mv $@.part $@

# EDGE SPREAD OVER MISMATCH, BLOCK BY BLOCK
# 30 fixed-seed samples at tt, outside CI. Each sample measures the replica's swing and the
# filter's edge at the held code with one block's mismatch on at a time, and the whole die as
# calibrate draws it. The runs go in build/mismatch_chop1 and the table in
# build/mismatch_chop1.md, outside the run folder, which signoff keeps to its own files.
# MISMATCH_CHOP=0 runs the replica's bit without its chop cycle, as the replica ran before
# chopping. MISMATCH_CALIBRATE may name the calibrate folder of a run of signoff sim with the
# same seeds, whose lock codes and edges the table then sets beside the prediction.
MISMATCH_CONFIG := mismatch/krel_mismatch.toml
MISMATCH_SAMPLES ?= 30
MISMATCH_CHOP ?= 1
MISMATCH_OUT ?= build/mismatch_chop$(MISMATCH_CHOP)
MISMATCH_CALIBRATE ?=

.PHONY: mismatch

mismatch: all
	$(SIGNOFF) sim $(MISMATCH_CONFIG) shares --corner tt --samples $(MISMATCH_SAMPLES) -j 2 \
	  --at chop=$(MISMATCH_CHOP) --out $(MISMATCH_OUT) > $(MISMATCH_OUT).log 2>&1 || (tail -20 $(MISMATCH_OUT).log; exit 1)
	$(PYTHON) -m krel.mismatch $(MISMATCH_OUT)/spec/shares $(MISMATCH_CALIBRATE) > $(MISMATCH_OUT).md
	cat $(MISMATCH_OUT).md
