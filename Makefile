# the shell may name another kit, and the kit's .spiceinit and xschemrc follow PDK
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV := build/venv
# every target that runs Python depends on install, so the venv is always there when a recipe runs; a choice
# made when make reads this file would see the venv of the previous run, or none on a fresh clone
PYTHON := $(VENV)/bin/python
# the source tree comes first, so that a planted fault in a copy of the project is what runs
CHRSIZE := PYTHONPATH=$(CURDIR) $(PYTHON) -m chrsize
PRIMS := prim_nmos prim_pmos prim_pair prim_rppd prim_cmim
# the corners of signoff/lna.limits.toml, whose process and temperature chrsize reads from it
CORNERS := tt slow_hot fast_cold

.PHONY: install lna lut size netlist sim sim-bound study layout check-layout test signoff clean

$(VENV)/installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --editable '.[test]'
	touch $@

install: $(VENV)/installed

lna: install lut size netlist sim layout check-layout

# the tables are swept at the specification's finger width of each kind, at its lengths 0.13, 0.2 and 0.4 um,
# and at 1.0 um for the bias; the sizing checks that its own lengths are there
LUT_LENGTHS := 0.13,0.2,0.4,1.0
TABLES_nmos := --dev sg13_lv_nmos --finger-width 3.24 --l $(LUT_LENGTHS)
TABLES_pmos := --dev sg13_lv_pmos --finger-width 2.3375 --l $(LUT_LENGTHS)
# one target a table, named lut-KIND-MODEL-CORNER, so that make runs them side by side
LUT_TABLES := $(foreach corner,$(CORNERS),$(foreach kind,nmos pmos,$(foreach model,plain rf,lut-$(kind)-$(model)-$(corner))))
LUT_JOBS ?= $(shell nproc)

.PHONY: $(LUT_TABLES)
lut: install
	$(MAKE) --no-print-directory -j $(LUT_JOBS) $(LUT_TABLES)

$(LUT_TABLES): install
	$(CHRSIZE) lut $(TABLES_$(word 2,$(subst -, ,$@))) --corners $(word 4,$(subst -, ,$@)) \
	  $(if $(filter rf,$(word 3,$(subst -, ,$@))),--rf)

size: install
	$(CHRSIZE) size lna --spec specs/lna_5g.toml

netlist: install
	$(CHRSIZE) netlist

# every bench at every corner of the limits file, and 40 mismatch samples of the sampled rows at tt; a
# binding row that misses fails unless signoff/pending lists it
sim: install
	$(CHRSIZE) sim lna --mc 40 --seed 11 --pending signoff/pending

# the schematic netlist with pre_layout=0 on every MOS and no wiring, the form in which signoff's extraction
# writes the devices before it adds the drawn wiring; LNA datasheet gives its figures as a bound
BOUND := build/netlist/lna_bound.spice
sim-bound: netlist
	sed -E 's/^(X\S+( \S+){4} sg13_lv_[np]mos .*)$$/\1 pre_layout=0/' build/netlist/lna.spice > $(BOUND)
	grep -q 'pre_layout=0' $(BOUND)
	$(CHRSIZE) sim lna --netlist $(BOUND) --benches ac,sp,noise --out build/sim_bound --pending signoff/pending

# each recorded attempt of the topology study as name:topology, exported from a copy of its topology's
# schematic and run with the rows' benches at the three corners and 30 mismatch samples at tt; an attempt
# that misses a row still gets its table, and only an error stops the loop
STUDY ?= boosted_plan:boosted boosted_searched:boosted boosted_robust:boosted complementary:complementary
study: install
	for pair in $(STUDY); do \
	  name=$${pair%%:*}; folder=build/study/$$name; \
	  topology=$${pair##*:}; schematic=xschem/lna.sch; \
	  if [ $$topology = boosted ]; then schematic=xschem/study/boosted.sch; fi; \
	  mkdir -p $$folder && cp $$schematic $$folder/lna.sch && \
	  $(CHRSIZE) netlist --sizes design/study/$${name}_sizes.toml --schematic $$folder/lna.sch --out $$folder \
	    --topology $$topology && \
	  $(CHRSIZE) sim lna --netlist $$folder/lna.spice --benches ac,sp,noise --mc 30 --seed 1 --out $$folder/sim; \
	  status=$$?; [ $$status -le 1 ] || exit 1; \
	done

layout: install
	$(CHRSIZE) layout $(PRIMS)

check-layout: layout
	$(CHRSIZE) layout check $(PRIMS:%=build/gds/%.gds)

test: install
	$(VENV)/bin/python -m pytest -q

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
