CELLS := gm_cell bias_gen tune_gen tune_dac cal_ladder integrator comparator replica_park
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

.PHONY: all setup netlists calibrate test cosim clean crossings

all: netlists cosim

netlists: $(NETLISTS) $(LVS_NETLISTS)

# xschem comments out the top cell's .subckt, with the continuation lines of a long port
# list, and ends the file with .end, which would stop any deck that includes it, so all
# three are mended here.
MEND := sed -e '/^\*\*\.subckt/,/^[^*]/s/^\*+/+/' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d'

# Simulation netlists, with the wire loads
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	$(MEND) build/xschem/$*.spice > $@

# LVS netlists. lvs_ignore leaves out the wire loads (parax_cap with lvs_ignore=open).
# set lvs_netlist is not used because it drops ad, as, pd and ps.
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs build/xschem/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/xschem/lvs $<
	$(MEND) build/xschem/lvs/$*.spice > $@

# Python packages of the benches and tests
setup:
	python3 -m pip install -q --disable-pip-version-check numpy scipy pytest

# The calibration at typical, with its figures
calibrate: setup all
	signoff sim signoff/powtune.toml calibrate --corner tt --samples 0

# The crossing corners that the locked corners leave out, run once before the corners close
# (not part of the sign-off; records in build/crossings, summarised in doc/crossings.md)
crossings: setup all
	PYTHONPATH=python python3 -m powtune.crossings -j $$(nproc)

# Measurement tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: setup all
	python3 -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config -j $$(nproc) || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Search logic as a Verilator library for d_cosim. vlnggen names its output after a
# source ending in .v, and ours end in .sv, so it writes a bare .so that is renamed here.
COSIM_SOURCES := rtl/sar_cal.sv rtl/sar_cal_cosim.sv

cosim: build/sar_cal_cosim.so

build/sar_cal_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sar_cal_cosim $(abspath $(COSIM_SOURCES))
	mv build/cosim/.so $@

clean:
	rm -rf build
