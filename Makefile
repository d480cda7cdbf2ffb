# the shell may name another kit, and the kit's .spiceinit and xschemrc follow PDK
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV := build/venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
# the source tree comes first, so that a planted fault in a copy of the project is what runs
CHRSIZE := PYTHONPATH=$(CURDIR) $(PYTHON) -m chrsize
PRIMS := prim_nmos prim_pmos prim_pair prim_rppd prim_cmim
# the sign-off corners: process and temperature in pairs
LUT_CORNERS := mos_tt:27 mos_ss:85 mos_ff:-40

.PHONY: install lna lut size netlist sim layout check-layout test signoff clean

$(VENV)/installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --editable '.[test]'
	touch $@

install: $(VENV)/installed

lna: install lut size netlist sim layout check-layout

lut: install
	for pair in $(LUT_CORNERS); do \
	  for model in "" --rf; do \
	    $(CHRSIZE) lut --dev sg13_lv_nmos,sg13_lv_pmos --corners $${pair%%:*} --temp=$${pair##*:} $$model || exit 1; \
	  done; \
	done

size: install
	$(CHRSIZE) size lna --spec specs/lna_5g.toml

netlist: install
	$(CHRSIZE) netlist

# every bench at the three sign-off corners, and 40 mismatch samples of the sampled rows at tt
sim: install
	$(CHRSIZE) sim lna --corners mos_tt,mos_ss,mos_ff --mc 40 --seed 11

layout:
	$(CHRSIZE) layout $(PRIMS)

check-layout: layout
	$(CHRSIZE) layout check $(PRIMS:%=build/gds/%.gds)

test: install
	$(VENV)/bin/python -m pytest -q

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
