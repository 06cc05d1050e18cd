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

.PHONY: all netlists schematics layout extracted rules deps demo test pytest signoff presets crossings powerdown noise plots clean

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
# Multiplier layout
# ---------------------------------------------------------------------------

MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/mult.gds build/layout/stage.spice

build/layout/stage_r1.gds: layout/rhigh.py
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/rhigh.py $@

build/layout/mult.gds: layout/mult.tcl build/layout/stage_r1.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mult.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; echo "magic wrote no layout"; exit 1; }

# The drawn stage is compared with its schematic less the estimated wire
# loads (cparasitic), which the extraction of the layout replaces.
build/layout/stage.spice: build/xschem/stage.spice
	@mkdir -p build/layout
	sed '/ cparasitic /d' $< > $@

# The kit's latch-up tie distance and wide-line spacing rules, measured on
# the drawn core by the project's own script
rules: build/layout/mult.gds
	$(PYTHON) -m cherect.rules $< --cell mult

# Picture of the drawn core for the documentation, committed; not part of test
doc/mult_layout.png: build/layout/mult.gds layout/plot.py
	LAYOUT_GDS=$< LAYOUT_PNG=$@ klayout -zz -r layout/plot.py

# ---------------------------------------------------------------------------
# Extracted multiplier core
# ---------------------------------------------------------------------------

# signoff extract writes build/extracted/mult.spice itself, so the project's
# own netlist goes to a folder of its own.
EXTRACTED       := build/extracted/own/mult.spice
STAGE_EXTRACTED := build/extracted/own/stage_drawn.spice

extracted: $(EXTRACTED) $(STAGE_EXTRACTED)

$(EXTRACTED): build/layout/mult.gds spice/mult.spice layout/extract.tcl cherect/extract.py
	@mkdir -p build/extracted/magic
	EXTRACT_CELL=mult EXTRACT_GDS=$< EXTRACT_SCHEMATIC=spice/mult.spice \
	EXTRACT_DIR=build/extracted/magic magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/extract.tcl < /dev/null > build/extracted/magic/mult.log 2>&1 \
	    || { tail -5 build/extracted/magic/mult.log; exit 1; }
	$(PYTHON) -m cherect.extract --cell mult --gds $< --magic build/extracted/magic --output $@

# The stage alone, under its own name, for the model's fit: its cell is
# copied out of the drawn core and extracted by the same script.
build/layout/stage_drawn.gds: build/layout/mult.gds
	$(KLAYOUT_PYTHON) -c "import klayout.db as db; layout = db.Layout(); layout.read('$<'); \
	    cell = layout.cell('stage'); layout.rename_cell(cell.cell_index(), 'stage_drawn'); \
	    options = db.SaveLayoutOptions(); options.add_cell(cell.cell_index()); layout.write('$@', options)"

build/layout/stage_drawn.spice: build/layout/stage.spice
	sed 's/^\.subckt stage /.subckt stage_drawn /' $< > $@
	@grep -q '^\.subckt stage_drawn ' $@ || { echo "no .subckt stage in $<"; exit 1; }

$(STAGE_EXTRACTED): build/layout/stage_drawn.gds build/layout/stage_drawn.spice layout/extract.tcl cherect/extract.py
	@mkdir -p build/extracted/magic_stage
	EXTRACT_CELL=stage_drawn EXTRACT_GDS=$< EXTRACT_SCHEMATIC=build/layout/stage_drawn.spice \
	EXTRACT_DIR=build/extracted/magic_stage magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/extract.tcl < /dev/null > build/extracted/magic_stage/stage_drawn.log 2>&1 \
	    || { tail -5 build/extracted/magic_stage/stage_drawn.log; exit 1; }
	$(PYTHON) -m cherect.extract --cell stage_drawn --gds $< --magic build/extracted/magic_stage --output $@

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

# The configurations run side by side, because the macro's long whole-circuit
# and model runs leave cores idle that the drawn core's searches can use.
# The first one prints as it runs, the others once it has ended.
signoff: netlists layout extracted
	@mkdir -p build/signoff
	@first=$(firstword $(CONFIGS)); \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); rm -f build/signoff/$$name.out build/signoff/$$name.status; \
	    ( $(SIGNOFF) run $$config > build/signoff/$$name.out 2>&1; echo $$? > build/signoff/$$name.status ) & \
	done; \
	status=0; $(SIGNOFF) run $$first || status=1; wait; \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); cat build/signoff/$$name.out; \
	    [ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff of $$name ended with status $$(cat build/signoff/$$name.status 2>/dev/null || echo none)"; status=1; }; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: netlists layout extracted rules pytest signoff

# rail04 and rail30 from presets 50 mV below and above the balance at every
# corner, recorded in runs/presets.txt; not part of test
presets: netlists deps
	$(PYTHON) -m cherect.presets runs/presets.txt

# detector, clamp and multiplier benches at the crossings of the ranges;
# not part of test
crossings: netlists deps
	$(PYTHON) -m cherect.crossings

# power-down from an inverter on vload (runs/powerdown.txt); not part of test
powerdown: netlists deps
	@status=0; for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/cherect.toml powerdown --corner $$corner -j 1 --out build/powerdown/$$corner || status=1; \
	done; exit $$status

# detector threshold noise from .noise (runs/pgdet_noise.txt); not part of test
noise: netlists deps
	@status=0; for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/cherect.toml pgnoise --corner $$corner -j 1 --out build/pgnoise/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build

# datasheet plots from the model; not part of test
plots: deps
	$(PYTHON) -m cherect.plots doc/
