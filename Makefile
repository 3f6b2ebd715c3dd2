# Pietrim build, run and test

CELLS := pietrim_core pietrim_trim pietrim_dist pietrim_flag
DRAWN := pietrim_core pietrim_trim
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
LUMPED := $(DRAWN:%=build/extracted/%.lumped.spice)
CONFIG := signoff/pietrim.toml
MODEL_CORNERS := tt,slow_cold,fast_hot,ss_bcs,ff_wcs
SIGNOFF_OUT ?= build/signoff
RUN ?= run at $(shell git rev-parse --short HEAD)
MODEL_RUN ?= make model-sweeps at $(shell git rev-parse --short HEAD)

PYTHON ?= python3

.PHONY: all setup netlists layout extracted layout-png run crossings model model-sweeps datasheet test pytest signoff clean

all: netlists layout extracted

# The Python packages that the product code, tests and plots import, once per build folder
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

layout: $(LAYOUTS)

extracted: $(LUMPED)

# xschem can exit 1 with no netlist when HOME has no .xschem, and runs started together can
# cut a netlist short, so the folder is made first and undo is kept in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ && grep -q '^\.ends' $@ || { echo "error: $@ is not a whole subcircuit"; rm -f $@; exit 1; }

# Each drawn cell is one Magic script that writes its GDS into build/layout. Magic leaves
# EXTBlock (111/0) off the poly resistors, so it is drawn afterwards over each resistor's pSD.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.magic.log 2>&1 < /dev/null || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "error: $@ was not written"; tail -20 $(@D)/$*.magic.log; exit 1; }
	$(or $(PYTHON_EXE),$(PYTHON)) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell(); shapes = lambda n: db.Region(top.begin_shapes_rec(layout.layer(n, 0))); top.shapes(layout.layer(111, 0)).insert(shapes(14).merged().interacting(shapes(128))); layout.write(sys.argv[1])' $@

# Each drawn cell's extraction in the lighter form that the macro's configuration simulates
# (signoff holds it to the layout and to Magic's capacitance).
build/extracted/%.lumped.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml pietrim/lump.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m pietrim.lump build/extracted/$*.spice $@

# small pictures of the drawn cells for the documents, generated and committed
layout-png: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# the macro at tt, centre code: its four outputs, on the extracted core and trim array
run: setup netlists layout extracted
	signoff sim $(CONFIG) top --corner tt
	@grep -h '^iout_na' build/signoff/pietrim.sim.top/spec/top/tt/run.log

# the shortest benches at every crossing of process, passives, supply and temperature, outside
# CI; writes doc/crossings.md
crossings: setup netlists layout extracted
	$(PYTHON) -m pietrim.study --label "the $(RUN)"

# the Verilog-A model alone; the model bench compiles its own copy in each run folder
model: build/model/pietrim.osdi

build/model/pietrim.osdi: model/pietrim.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the fitted model over temperature, supply and code at every corner, outside CI; the fits come
# from the model bench at each corner, and doc/model_sweeps.md records the figures, misses included
model-sweeps: setup netlists layout extracted
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 --out build/model/fit
	$(PYTHON) -m pietrim.model_sweep build/model/fit build/model/sweeps doc/model_sweeps.md --label "the model bench's fits, $(RUN)"

# the datasheet's plots and electrical table, from a sign-off run and the model sweeps
datasheet: setup
	MPLCONFIGDIR=$(CURDIR)/build/matplotlib $(PYTHON) -m pietrim.datasheet --signoff $(SIGNOFF_OUT) --sweeps build/model/sweeps --run "$(RUN)" --model-run "$(MODEL_RUN)" --doc doc --readme README.md

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# the drawn cells first (DRC, LVS, extraction), then every row of the macro on their extraction
signoff: netlists layout extracted
	signoff run signoff/pietrim_core.toml
	signoff run signoff/pietrim_trim.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
