# mostrix build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := cross_pair guard_ring
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard mostrix/*.py mostrix/cells/*.py mostrix/kits/*.py)

.PHONY: all venv layout netlist check-geometry pytest signoff test pending clean

all: venv layout netlist signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

layout: $(GDS)

build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m mostrix.build $*

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.sh
	mkdir -p "$(HOME)/.xschem"
	scripts/netlist.sh $< $@

# geometry of the drawn cells, read back from their GDS
check-geometry: layout
	$(PYTHON) -m mostrix.geometry centroid build/gds/cross_pair.gds cross_pair --nets g1 g2
	$(PYTHON) -m mostrix.geometry ring build/gds/cross_pair.gds cross_pair --ring cross_pair_ring
	$(PYTHON) -m mostrix.geometry ring build/gds/guard_ring.gds guard_ring --ring guard_ring_ring

pytest: venv layout netlist
	$(PYTHON) -m pytest -q tests

signoff: layout netlist
	$(SIGNOFF) run signoff/prim_sky130.toml

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

test: pytest check-geometry signoff pending

clean:
	rm -rf build
