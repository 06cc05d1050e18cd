# ---------------------------------------------------------------------------
# Makefile                cherect build, benches and checks
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON   ?= python3
SIGNOFF  ?= signoff

CELLS    := stage stage_diode clamp pgdet loadsw
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists schematics deps demo test pytest signoff presets crossings clean

all: netlists

netlists: $(NETLISTS)

# ---------------------------------------------------------------------------
# Generated schematics
# ---------------------------------------------------------------------------

# The detector and stage schematics are typed out by their scripts, and both
# are committed; pytest checks that each agrees with its script.
schematics:
	$(PYTHON) xschem/pgdet.py
	$(PYTHON) xschem/stage.py

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------

# xschem comments out the top .subckt and .ends lines, so they are restored
# here for the hand-written levels above that instantiate the leaf cells.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/home xschem --rcfile xschem/xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 || true
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' -e '/^\.end$$/d' $@

# ---------------------------------------------------------------------------
# Benches and checks
# ---------------------------------------------------------------------------

# Python packages of the measurement code and its tests
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

demo: netlists deps
	$(PYTHON) -m cherect.demo

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: netlists pytest signoff

# rail04 and rail30 from presets 50 mV below and above the balance at every
# corner, recorded in runs/presets.txt; not part of test
presets: netlists deps
	$(PYTHON) -m cherect.presets runs/presets.txt

# detector, clamp and multiplier benches at the crossings of the ranges;
# not part of test
crossings: netlists deps
	$(PYTHON) -m cherect.crossings

clean:
	rm -rf build
