PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/krel.toml
COSIM := build/cosim/krel_cal_cosim.so
RTL := rtl/krel_cal.sv rtl/krel_cal_cosim.sv $(wildcard rtl/sim/*.v rtl/sim/*.sv)

.PHONY: all sizes cosim sim test pytest signoff clean

all: sizes cosim

# GENERATED NETLIST
sizes: circuit/sizes.spice

circuit/sizes.spice: krel/synthesis.py
	$(PYTHON) -m krel.synthesis

# LOGIC FOR D_COSIM
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) -top krel_cal_cosim > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)

# MAIN JOB AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# TESTS AND SIGN-OFF
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
