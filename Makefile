SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

NPROC := $(shell nproc)
CELLS := $(sort $(patsubst cells/%/,%,$(wildcard cells/gird_*/)))

GIRDGEN := build/girdgen/girdgen
VENV_PYTHON := build/venv/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MAG := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

# every goal but clean reaches the kit
ifeq ($(PDK_ROOT),)
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set: export PDK_ROOT as the folder that holds sky130A)
endif
endif

.PHONY: all deps girdgen gen views extract test promote signoff clean FORCE

all: gen views extract

deps: build/deps.stamp

girdgen: $(GIRDGEN)

gen: $(MAG)

views: $(GDS) $(LEF)

extract: build/extract.stamp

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
build/mag/%.mag build/gen/%.json: cells/$$*/$$*.spice cells/$$*/$$*.toml template/gird.toml $(GIRDGEN)
	@mkdir -p build/mag build/gen
	rm -f build/mag/$*.mag build/gen/$*.json
	$(GIRDGEN) --template template/gird.toml --cell $* --cells cells --out build/mag --report build/gen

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

test: all build/deps.stamp
	$(VENV_PYTHON) -m pytest -c pytest.ini

promote: all
	mkdir -p mag lef
	cp build/mag/*.mag mag/
	cp build/lef/gird_*_?.lef lef/

signoff: all
	signoff run signoff/gird.toml

clean:
	rm -rf build

FORCE:
