# Pietrim build, run and test

CELLS := pietrim_core pietrim_trim pietrim_dist pietrim_flag
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pietrim.toml
PYTHON ?= python3

.PHONY: all netlists run test pytest signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist when HOME has no .xschem, and runs started together can
# cut a netlist short, so the folder is made first and undo is kept in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ && grep -q '^\.ends' $@ || { echo "error: $@ is not a whole subcircuit"; rm -f $@; exit 1; }

# the macro at tt, centre code: its four outputs
run: netlists
	signoff sim $(CONFIG) top --corner tt
	@grep -h '^iout_na' build/signoff/pietrim.sim.top/spec/top/tt/run.log

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
