SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

NPROC := $(shell nproc)
CELLS := $(sort $(patsubst cells/%/,%,$(wildcard cells/gird_*/)))
MODULES := $(sort $(patsubst modules/%/,%,$(wildcard modules/gird_*/)))

GIRDGEN := build/girdgen/girdgen
GIRDCHECK := build/girdgen/girdcheck
VENV_PYTHON := build/venv/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MAG := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# every goal but clean reaches the kit
ifeq ($(PDK_ROOT),)
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set: export PDK_ROOT as the folder that holds sky130A)
endif
endif

LIB_TT := build/lib/gird__tt_025C_1v80.lib
LIB_SS := build/lib/gird__ss_100C_1v60.lib

.PHONY: all deps girdgen gen modules cases views extract sampler test promote signoff contacts margins contacts-kit kit-bench characterise kit-timing xnx2-sizing mux-chain clean FORCE

all: gen modules views extract sampler kit-bench characterise kit-timing

deps: build/deps.stamp

girdgen: $(GIRDGEN)

gen: $(MAG)

views: $(GDS) $(LEF)

extract: build/extract.stamp

sampler: build/sampler/final.gds build/sampler/sampler.md

kit-bench: build/kit-bench/kit-bench.md

characterise: $(LIB_TT) $(LIB_SS) build/verilog/gird.v

kit-timing: build/kit-timing/kit-timing.md

# packages and the venv
build/deps.stamp: scripts/install-deps.sh requirements.txt
	scripts/install-deps.sh

# cmake tracks the sources, so its build always runs and cells are
# regenerated only when the binary's time stamp moves; it keeps its own
# job count rather than the outer jobserver
build/girdgen/CMakeCache.txt: | build/deps.stamp
	cmake -S gen -B build/girdgen -DCMAKE_BUILD_TYPE=Release

$(GIRDGEN): build/girdgen/CMakeCache.txt FORCE
	MAKEFLAGS= cmake --build build/girdgen -j$(NPROC)

# layouts
build/mag/%.mag build/gen/%.json: cells/$$*/$$*.spice cells/$$*/$$*.toml cells/$$*/$$*.v template/gird.toml $(GIRDGEN)
	@mkdir -p build/mag build/gen
	rm -f build/mag/$*.mag build/gen/$*.json
	$(GIRDGEN) --template template/gird.toml --cell $* --cells cells --out build/mag --report build/gen

# inner modules of the composed cells, never library cells
modules: $(MODULES:%=build/modules/gen/%.json)

build/modules/mag/%.mag build/modules/gen/%.json: modules/$$*/$$*.spice modules/$$*/$$*.toml modules/$$*/$$*.v template/gird.toml $(GIRDGEN)
	@mkdir -p build/modules/mag build/modules/gen
	rm -f build/modules/mag/$*.mag build/modules/gen/$*.json
	$(GIRDGEN) --template template/gird.toml --cell $* --cells modules --out build/modules/mag --report build/modules/gen

# the generator cases that girdgen proves, for the tests that hold its counts to the contact report
CASES_UNPROVEN := $(shell sed -n 's/^\(gird_case_[a-z0-9_]*\) = .*/\1/p' tests/cases/gen/unproven.toml)
CASES := $(filter-out $(CASES_UNPROVEN),$(notdir $(wildcard tests/cases/gen/gird_case_*)))

cases: $(CASES:%=build/cases/gen/%.json)

build/cases/mag/%.mag build/cases/gen/%.json: tests/cases/gen/$$*/$$*.spice tests/cases/gen/$$*/$$*.toml tests/cases/gen/$$*/$$*.v template/gird.toml $(GIRDGEN)
	@mkdir -p build/cases/mag build/cases/gen
	rm -f build/cases/mag/$*.mag build/cases/gen/$*.json
	$(GIRDGEN) --template template/gird.toml --cell $* --cells tests/cases/gen --out build/cases/mag --report build/cases/gen

# gds and lef; magic can exit 0 after a script error, so the outputs are
# removed first and checked after, and its log is shown only on failure
build/gds/%.gds build/lef/%.lef: build/mag/%.mag scripts/magic/views.tcl
	@mkdir -p build/gds build/lef build/log
	rm -f build/gds/$*.gds build/lef/$*.lef
	GIRD_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic/views.tcl \
	  </dev/null >build/log/views_$*.log 2>&1 || { cat build/log/views_$*.log; exit 1; }
	@for view in build/gds/$*.gds build/lef/$*.lef; do \
	  test -s $$view || { cat build/log/views_$*.log; echo "views: magic wrote no $$view" >&2; exit 1; }; \
	done

# extracted netlists
build/extract.stamp: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) signoff/gird.toml signoff/gird.limits.toml
	rm -f $(CELLS:%=build/extracted/%.spice)
	signoff extract signoff/gird.toml
	@for cell in $(CELLS); do \
	  test -s build/extracted/$$cell.spice || { echo "extract: no build/extracted/$$cell.spice" >&2; exit 1; }; \
	done
	touch $@

# routed sampler block; openroad runs on one thread so the routes repeat
build/sampler/final.odb build/sampler/final.def &: block/sampler.v block/sampler.tcl block/check_sampler.py block/taps.py $(LEF) lef/gird_site.lef signoff/gird.toml | build/deps.stamp
	@mkdir -p build/sampler build/log
	rm -f build/sampler/final.odb build/sampler/final.def
	$(VENV_PYTHON) block/check_sampler.py --netlist block/sampler.v
	GIRD_LEFS="$(LEF)" openroad -exit -no_init -threads 1 block/sampler.tcl </dev/null >build/log/sampler.log 2>&1 \
	  || { tail -n 40 build/log/sampler.log; exit 1; }
	$(VENV_PYTHON) block/check_sampler.py --def build/sampler/final.def

build/sampler/final.gds: build/sampler/final.def block/def2gds.py block/sky130.map $(GDS) $(LEF)
	rm -f $@
	klayout -b -r block/def2gds.py -rd def=build/sampler/final.def -rd map=block/sky130.map \
	  -rd lefs="$(TECH_LEF) lef/gird_site.lef $(LEF)" -rd gds="$(GDS)" -rd out=$@

build/sampler/sampler.md: build/sampler/final.def block/taps.py template/gird.toml $(MAG) | build/deps.stamp
	$(VENV_PYTHON) block/taps.py --def build/sampler/final.def --mag build/mag \
	  --template template/gird.toml --tap gird_tap_1 --out $@

test: all cases build/deps.stamp
	$(MAKE) contacts
	$(VENV_PYTHON) -m pytest -c pytest.ini

# contact report and margin figures of every cell's GDS that signoff/gird.toml
# names, read back through magic; nothing is rebuilt first, so a GDS edited or
# removed is what they read
contacts margins:
	@test -x $(GIRDCHECK) || { echo "$@: $(GIRDCHECK) is missing: run make girdgen" >&2; exit 1; }
	python3 scripts/gds_check.py $@ --config signoff/gird.toml --girdcheck $(GIRDCHECK) \
	  --template template/gird.toml --out build/check

contacts-kit: | build/deps.stamp
	$(VENV_PYTHON) scripts/contacts_kit.py --girdcheck $(GIRDCHECK) --template template/gird.toml \
	  --mag build/mag --out reports/contacts-kit.md

# every logic cell beside its nearest kit cells on the arc bench; the kit's
# cells are extracted by signoff too, and their netlists stay under build/
build/kit-bench/kit-bench.md: build/extract.stamp $(LEF) char/arcs.py char/kit_bench.py signoff/gird.toml \
  $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v cells/$(cell)/$(cell).toml)
	@mkdir -p build/kit-bench
	rm -f $@
	python3 char/kit_bench.py --jobs $(NPROC) --out build/kit-bench --report $@

# liberty at tt and ss from ngspice on the extracted netlists, one session a
# cell, corner and input pin, and the verilog whose specify delays it gives
build/char/tt.json build/char/ss.json &: build/extract.stamp $(LEF) char/characterise.py char/arcs.py char/char.toml \
  signoff/gird.toml signoff/gird.limits.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	@mkdir -p build/char
	rm -f build/char/tt.json build/char/ss.json
	python3 char/characterise.py --jobs $(NPROC) --corners tt ss --out build/char

build/lib/gird__%.lib: build/char/$$(firstword $$(subst _, ,$$*)).json char/liberty_out.py | build/deps.stamp
	@mkdir -p build/lib
	rm -f $@
	$(VENV_PYTHON) char/liberty_out.py --record $< --out $@

build/verilog/gird.v: $(LIB_TT) build/char/tt.json char/verilog_out.py char/char.toml | build/deps.stamp
	@mkdir -p build/verilog
	rm -f $@
	$(VENV_PYTHON) char/verilog_out.py --liberty $(LIB_TT) --record build/char/tt.json --out $@

# worst arc of each logic cell in its own Liberty and of the nearest kit cells in
# the kit's, through one OpenSTA session a corner, with the arc bench run again
# on the logic cells at the Liberty's slew
build/kit-timing/kit-timing.md: $(LIB_TT) $(LIB_SS) char/kit_timing.py char/kit_bench.py char/arcs.py \
  build/extract.stamp $(LEF) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) | build/deps.stamp
	@mkdir -p build/kit-timing
	rm -f $@
	$(VENV_PYTHON) char/kit_timing.py --jobs $(NPROC) --out build/kit-timing --report $@

xnx2-sizing:
	python3 bench/xnx2_sizing/run.py --corner ss

mux-chain: extract
	python3 bench/mux_chain/run.py

promote: all
	mkdir -p mag lef
	cp build/mag/*.mag mag/
	cp build/lef/gird_*_?.lef lef/
	cp build/sampler/sampler.md reports/sampler.md
	cp build/kit-bench/kit-bench.md reports/kit-bench.md
	cp build/kit-timing/kit-timing.md reports/kit-timing.md
	mkdir -p lib verilog
	cp $(LIB_TT) $(LIB_SS) lib/
	cp build/verilog/gird.v verilog/gird.v

signoff: all
	signoff run signoff/gird.toml

clean:
	rm -rf build

FORCE:
