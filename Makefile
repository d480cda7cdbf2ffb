# the shell may name another kit, and the kit's .spiceinit and xschemrc follow PDK
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV := build/venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
# the source tree comes first, so that a planted fault in a copy of the project is what runs
CHRSIZE := PYTHONPATH=$(CURDIR) $(PYTHON) -m chrsize
PRIMS := prim_nmos prim_pmos prim_pair prim_rppd prim_cmim

.PHONY: install lna layout check-layout test signoff clean

$(VENV)/installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --editable '.[test]'
	touch $@

install: $(VENV)/installed

lna: install layout check-layout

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
