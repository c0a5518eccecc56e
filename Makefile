# mostrix build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

PAIRS := cross_pair cross_pair_l050 cross_pair_l025 cross_pair_min cross_pair_max
NMIRRORS := mirror mirror_min mirror_wide mirror_long
PMIRRORS := mirror_p mirror_max mirror_long_p
RESISTORS := poly_resistor poly_resistor_min poly_resistor_max poly_resistor_xhigh poly_resistor_xhigh_max
CAPACITORS := mim_cap mim_cap_min mim_cap_max mim_cap_oblong
UNITS := bank_unit bank_unit_min bank_unit_max bank_unit_wide
TRANSFORMERS := transformer transformer_min transformer_max transformer_lead31 transformer_lo transformer_buf
CELLS := $(PAIRS) guard_ring guard_ring_nwell guard_ring_double $(NMIRRORS) $(PMIRRORS) $(RESISTORS) $(CAPACITORS) $(UNITS) $(TRANSFORMERS)
BENCHES := mirror pair bank
LO_CELLS := lo_core
LO_BENCHES := tran loop
GDS := $(CELLS:%=build/gds/%.gds)
MODELS := $(TRANSFORMERS:%=build/models/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice) $(LO_CELLS:%=build/netlist/%.spice) $(LO_BENCHES:%=build/benches/%.spice)
SOURCES := $(wildcard mostrix/*.py mostrix/cells/*.py mostrix/kits/*.py)

.PHONY: all venv layout netlist models check-geometry check-symmetry pytest signoff test pending sweep-transformer sweep-bank study study-buffer study-band study-report study-trim study-calibrate study-lumped study-routes clean

all: venv layout netlist models signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

layout: $(GDS) build/gds/lo_core.gds

build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m mostrix.build $*

netlist: $(NETLISTS)

models: $(MODELS) build/models/transformer_lo_routed.spice

build/models/%.spice: $(SOURCES) $(wildcard mostrix/models/*.py) mostrix/models/transformer.spice.j2 $(VENV)/.installed
	$(PYTHON) -m mostrix.models.transformer $* --out build/models

# lo_core from the primitives at the sizes file's sizes, with its tank routes for the model
build/gds/lo_core.gds build/gds/lo_core.routes.json &: $(SOURCES) $(wildcard mostrix/lo/*.py) mostrix/lo/sizes.spice $(VENV)/.installed
	$(PYTHON) -m mostrix.lo.layout --out build/gds

# transformer_lo with lo_core's tank routes in series with its ports; lo_core's layout writes the routes file
build/models/transformer_lo_routed.spice: build/gds/lo_core.routes.json $(SOURCES) $(wildcard mostrix/models/*.py) mostrix/models/transformer.spice.j2 $(VENV)/.installed
	$(PYTHON) -m mostrix.models.transformer transformer_lo --routes $< --out build/models --name transformer_lo_routed

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc scripts/netlist.sh
	mkdir -p "$(HOME)/.xschem"
	scripts/netlist.sh $< $@

# lo_core keeps the devices' junction sizes, because its rows are judged on the schematic
build/netlist/lo_core.spice: xschem/lo_core.sch xschem/lo_core.sym xschem/lo_bank.sch xschem/lo_bank.sym mostrix/lo/sizes.spice xschem/xschemrc scripts/netlist.sh
	mkdir -p "$(HOME)/.xschem"
	scripts/netlist.sh --full $< $@

build/benches/%.spice: xschem/benches/%.sch $(wildcard xschem/*.sym xschem/*.sch) xschem/xschemrc scripts/netlist.sh
	mkdir -p "$(HOME)/.xschem"
	scripts/netlist.sh --bench $< $@

# geometry of the drawn cells, read back from their GDS
check-geometry: layout
	@set -e; for cell in $(PAIRS); do \
		echo "$$cell"; \
		$(PYTHON) -m mostrix.geometry centroid build/gds/$$cell.gds $$cell --nets g1 g2; \
		$(PYTHON) -m mostrix.geometry centroid build/gds/$$cell.gds $$cell --nets d1 d2 --terminal drain; \
		$(PYTHON) -m mostrix.geometry ring build/gds/$$cell.gds $$cell --ring $${cell}_ring; \
	done
	@set -e; for cell in $(NMIRRORS) $(PMIRRORS); do \
		echo "$$cell"; \
		kind=p; case " $(PMIRRORS) " in *" $$cell "*) kind=n;; esac; \
		$(PYTHON) -m mostrix.geometry centroid build/gds/$$cell.gds $$cell --nets in out --terminal drain; \
		$(PYTHON) -m mostrix.geometry ring build/gds/$$cell.gds $$cell --ring $${cell}_ring --kind $$kind; \
	done
	@set -e; for cell in $(RESISTORS); do \
		echo "$$cell"; \
		$(PYTHON) -m mostrix.geometry ring build/gds/$$cell.gds $$cell --ring $${cell}_ring; \
	done
	@set -e; for cell in $(UNITS); do \
		echo "$$cell"; \
		$(PYTHON) -m mostrix.geometry ring build/gds/$$cell.gds $${cell}_switch --ring $${cell}_ring; \
		$(PYTHON) -m mostrix.geometry ring build/gds/$$cell.gds $${cell}_bias --ring $${cell}_bias_ring; \
	done
	$(PYTHON) -m mostrix.geometry ring build/gds/guard_ring.gds guard_ring --ring guard_ring_ring0
	$(PYTHON) -m mostrix.geometry ring build/gds/guard_ring_nwell.gds guard_ring_nwell --ring guard_ring_nwell_ring0 --kind n
	$(PYTHON) -m mostrix.geometry ring build/gds/guard_ring_double.gds guard_ring_double --ring guard_ring_double_ring0
	$(PYTHON) -m mostrix.geometry ring build/gds/guard_ring_double.gds guard_ring_double --ring guard_ring_double_ring1 --kind n

# the extracted tank's balance: each of p1 and s1 against its mirror within 2% on every net; the
# one listed miss is on signoff/pending
SYMMETRY := --pair p1 p2 --pair s1 s2 --mirror bg1 bg2 --mirror bd1 bd2 --mirror outp outn \
	--prefix xcp1_ xcp2_ --prefix xcs1_ xcs2_ --listed s1 s2 tail

check-symmetry: layout netlist
	$(SIGNOFF) extract signoff/lo_sky130.toml lo_core
	$(PYTHON) -m mostrix.lo.symmetry build/extracted/lo_core.spice $(SYMMETRY)

pytest: venv layout netlist models
	$(PYTHON) -m pytest -q tests

signoff: layout netlist models
	$(SIGNOFF) run signoff/prim_sky130.toml
	$(SIGNOFF) run signoff/lo_sky130.toml

# random transformer sizes through DRC and LVS in build/sweep, and bank unit sizes in build/sweep_bank, outside CI
SWEEP_COUNT ?= 30
SWEEP_SEED ?= 1

sweep-transformer: venv
	$(PYTHON) scripts/sweep_transformer.py --count $(SWEEP_COUNT) --seed $(SWEEP_SEED) --signoff $(SIGNOFF)

sweep-bank: venv
	$(PYTHON) scripts/sweep_bank.py --count $(SWEEP_COUNT) --seed $(SWEEP_SEED) --signoff $(SIGNOFF)

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

# the open list is printed whatever the checks gave
test:
	@status=0; $(MAKE) --no-print-directory pytest check-geometry check-symmetry signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# the oscillator's sizing study, which writes mostrix/lo/sizes.spice, and the runs behind its
# tables; both outside CI. Each worker holds one core: one thread for ngspice and for numpy.
STUDY_ENV = OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1
study: venv netlist models
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.study --work build/study

study-buffer: venv netlist models
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.study --buffer --work build/study

study-band: venv netlist models
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.study --band --work build/study

study-report: venv netlist models
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.study --report --work build/study

# the band trimmed on the extracted lo_core, which it redraws and extracts once more
# the extracted transients at the binding corners against the band's aims, and the tank solver's
# edges for the next make study-trim EDGES="HIGH LOW"; EDGES are the edges the last trim held (GHz)
study-calibrate: venv layout netlist models
	$(SIGNOFF) extract signoff/lo_sky130.toml lo_core
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.post --calibrate $(EDGES) --work build/study/calibrate

# the second methods: sct's capacitance by hand, and the schematic with the tank wiring lumped
study-lumped: venv layout netlist models
	$(SIGNOFF) extract signoff/lo_sky130.toml lo_core
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.post --hand --work build/study/hand
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.post --work build/study/lumped

study-routes: venv layout netlist models
	$(SIGNOFF) extract signoff/lo_sky130.toml lo_core
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.post --routes --work build/study/routes

study-trim: venv
	$(STUDY_ENV) $(PYTHON) -m mostrix.lo.study --trim $(if $(EDGES),--edges $(EDGES)) --work build/study --signoff $(SIGNOFF)

clean:
	rm -rf build
