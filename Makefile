CELLS := gm_cell bias_gen tune_gen tune_dac cal_ladder integrator comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and ends the file with .end, which
# would stop any deck that includes it, so both are mended here.
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

clean:
	rm -rf build
