# Resmira: netlists, trim and test

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := bias vmid tia amp capbank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlists layout trim crossed test pytest signoff venv clean

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# TIA core drawn by the kit's own PCells, into build/layout, then extracted for simulation
layout: build/layout/tia.spice

build/layout/tia.mag: layout/tia.tcl
	$(MAGIC) $<

# One device a finger made every trim shot five times slower, so merge.py joins the
# parallel fingers, keeping each node's junction area
build/layout/tia.spice: layout/extract.tcl layout/merge.py build/layout/tia.mag
	$(MAGIC) $<
	python3 layout/merge.py build/layout/tia_fingers.spice $@
	@grep -q '^\.subckt tia ' $@ || { echo "no .subckt tia in $@" >&2; rm -f $@; exit 1; }

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

trim: netlists venv
	$(PYTHON) -m trim --corner tt

# outside CI: crossed corners, recorded in runs/crossed.md whether they pass or not
crossed: netlists venv
	$(PYTHON) benches/crossed.py -j $(shell nproc)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: netlists layout venv
	@echo "open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'
	for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
