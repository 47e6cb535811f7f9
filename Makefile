# Resmira: netlists, trim and test

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := bias vmid tia phase driver amp capbank
BLOCKS := bias vmid tia phase driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PLOTS_RUN ?= build/signoff/resmira

.PHONY: netlists layout model fit trim crossed sources thd-sweep pwm powerup trim-stats plots test pytest signoff venv clean

netlists: $(NETLISTS) build/xschem/resmira.spice

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# Every level in one netlist, each subcircuit once: the drawn core's schematic, and what
# the xschem symbol of resmira includes
build/xschem/resmira.spice: $(BLOCKS:%=build/xschem/%.spice) spice/resmira.spice
	awk '/^\.subckt/ {skip = seen[$$2]++} !skip {print} /^\.ends/ {skip = 0}' $^ > $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXTRACTED := $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).spice)
CORE := build/layout/resmira_core/resmira_core

# Each block drawn by the kit's own PCells into build/layout/BLOCK, then extracted for simulation
layout: $(EXTRACTED) $(CORE).spice

.SECONDEXPANSION:
build/layout/%.mag: layout/$$(notdir $$*).tcl layout/draw.tcl
	$(MAGIC) $<

build/layout/phase/phase.mag build/layout/driver/driver.mag: layout/amp.tcl

.PRECIOUS: build/layout/%.mag

# The core reads each block's drawn cell and its ports' places
$(CORE).mag: layout/core.tcl layout/draw.tcl $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).mag)
	$(MAGIC) $<

# One device a finger made every trim shot five times slower, so merge.py joins the
# parallel fingers, keeping each node's junction area
build/layout/%.spice: layout/extract.tcl layout/merge.py build/layout/%.mag
	CELL=$(notdir $*) $(MAGIC) $<
	python3 layout/merge.py build/layout/$*_fingers.spice $@
	@grep -q '^\.subckt $(notdir $*) ' $@ || { echo "no .subckt $(notdir $*) in $@" >&2; rm -f $@; exit 1; }

# Verilog-A model, compiled for ngspice
model: build/model/resmira.osdi

build/model/resmira.osdi: model/resmira.va
	@mkdir -p build/model
	openvaf $< -o $@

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

# outside CI: coils of 470 pF and 1 nF and the open input's settling, recorded in runs/ whether they pass or not
sources: netlists layout venv
	$(PYTHON) benches/sources.py -j 2

# outside CI: THD against output amplitude at 1.62 V, recorded in runs/ whether it passes or not
thd-sweep: netlists layout venv
	$(PYTHON) benches/thd_sweep.py -j $(JOBS)

# Model parameters fitted by the model bench: tt at its own conditions, then every corner at 25 C
# and both supply ends. A fit that fails still leaves its cards, so each run ends in a stamp.
FIT := build/model/fit
FIT_INPUTS := model/fit.py build/model/resmira.osdi $(NETLISTS) $(EXTRACTED) $(VENV)/done \
	$(wildcard trim/*.py) benches/fixture.spice benches/coil.spice benches/codes.spice $(wildcard spice/*.spice)

fit: $(FIT)/tt/done $(FIT)/corners/done

$(FIT)/tt/done: $(FIT_INPUTS)
	signoff sim signoff/resmira.toml model --corner tt --samples 0 -j 1 --out $(@D)
	touch $@

$(FIT)/corners/done: $(FIT_INPUTS)
	signoff sim signoff/resmira.toml model --corner tt,ss_cold,ff_hot --samples 0 --at temp=25 --at vdd=1.62,1.98 \
		-j 2 --out $(@D)
	touch $@

# outside CI: long records on the model, kept in runs/ whether they meet their aims or not
pwm: model venv $(FIT)/tt/done
	$(PYTHON) model/records.py pwm

powerup: model venv $(FIT)/tt/done
	$(PYTHON) model/records.py powerup

trim-stats: model venv $(FIT)/corners/done
	$(PYTHON) model/records.py trim-stats -j 2

# datasheet figures from a sign-off run's folder and the records in runs/
plots: venv build/layout/resmira_core/resmira_core.mag
	$(PYTHON) doc/plots.py --run $(PLOTS_RUN)
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE is not set: layout/plot.py needs a Python with KLayout" >&2; exit 1; }
	$$PYTHON_EXE layout/plot.py build/layout/resmira_core/resmira_core.gds doc/core_layout.png 700

pytest: venv
	$(PYTHON) -m pytest -q tests

# Two streams at once: the whole chain on every core, and the drawn blocks one after the
# other on one core each (most of their time is KLayout's single-threaded DRC). Each run
# goes to its own log with its time; the logs are then printed in turn, and any run that
# exits non-zero fails the target.
BLOCK_CONFIGS := $(filter-out signoff/resmira.toml,$(CONFIGS))
RUNS := build/signoff-runs

signoff: netlists layout model venv
	@echo "open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'
	@rm -rf $(RUNS)
	@$(MAKE) --no-print-directory -j 2 $(RUNS)/resmira.done $(RUNS)/blocks.done
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); cat $(RUNS)/$$name.log $(RUNS)/$$name.time; echo; \
		[ "$$(cat $(RUNS)/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# signoff run CONFIG CORES, into $(RUNS)/NAME.log, .time and .status
define run_signoff
	code=0; TIMEFORMAT="$$(basename $(1) .toml): %R s wall, %U + %S s CPU"; \
		{ time signoff run -j $(2) $(1) > $(RUNS)/$$(basename $(1) .toml).log 2>&1; } \
		2> $(RUNS)/$$(basename $(1) .toml).time || code=$$?; \
		echo $$code > $(RUNS)/$$(basename $(1) .toml).status
endef

$(RUNS)/resmira.done:
	@mkdir -p $(@D); echo "signoff run signoff/resmira.toml"
	@$(call run_signoff,signoff/resmira.toml,$(JOBS))
	@touch $@

$(RUNS)/blocks.done:
	@mkdir -p $(@D)
	@for config in $(BLOCK_CONFIGS); do echo "signoff run $$config"; $(call run_signoff,$$config,1); done
	@touch $@

test: pytest signoff

clean:
	rm -rf build
