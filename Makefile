# tinfoil-steer build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/tinfoil_steer.toml

LEAVES := $(basename $(notdir $(wildcard xschem/ts_*.sch)))
LEAF_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all setup netlists extracted test signoff clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(LEAF_NETLISTS) logic extracted build/hd/sky130_fd_sc_hd.spice

# A deck of the drawn array's own configuration takes every cell it does not list from its
# includes, the hd cells among them, so the kit's hd netlist is linked into build/.
build/hd/sky130_fd_sc_hd.spice:
	@mkdir -p $(@D)
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# extracted: Magic's capacitance-only extraction of each drawn block, as signoff makes it, with
# parallel devices merged and the shorted dummies dropped (python/merge_parallel.py). Every bench
# simulates these netlists in place of the schematics.
DRAWN := ts_unary_array ts_decap
extracted: $(addprefix build/extracted/,$(addsuffix .merged.spice,$(DRAWN)))

# signoff extract refuses a configuration whose extracted file does not exist yet, so it reads a
# copy of the block's configuration without that key.
build/extracted/ts_unary_array.merged.spice: build/lvs/ts_unary_array.spice
build/extracted/ts_decap.merged.spice: build/xschem/ts_decap.spice
build/extracted/%.merged.spice: build/layout/%.gds signoff/%.toml python/merge_parallel.py
	@mkdir -p $(@D)
	sed '/^extracted = /d' signoff/$*.toml > build/extracted/$*_magic.toml
	signoff extract build/extracted/$*_magic.toml $*
	$(PYTHON) python/merge_parallel.py build/extracted/$*.spice $@

XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)

# xschem needs its own folder under HOME, and undo in memory when several run at once.
# xschem writes a subcircuit's parameters only below a top level, so a leaf whose symbol's
# template line holds a parameter beside the name is netlisted under a one-instance top.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D)/wrap $(HOME)/.xschem
	@if grep -s '^template=' xschem/$*.sym | sed 's/^template=//; s/name=[^ "]*//' | grep -q =; then \
	  printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {$*.sym} 0 0 0 0 {name=x1}\n' > $(@D)/wrap/$*_top.sch; \
	  $(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(@D)/wrap $(@D)/wrap/$*_top.sch; \
	  awk '/^\.subckt $* /{keep=1} keep{print} /^\.ends/{keep=0}' $(@D)/wrap/$*_top.spice > $@; \
	else \
	  $(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<; \
	fi
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

clean:
	rm -rf build

include synth/logic.mk

# setup: packages that the tests and benches import, then every netlist
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(MAKE) netlists

# test: unit tests of the measurement code, then the sign-off of every configuration, which runs
# the logic's benches and the whole circuit at every corner. Every configuration runs even when an
# earlier one fails, and the target fails if any did.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

signoff: netlists
	signoff run $(CONFIG)

# calibration-effect: linearity ramps at every corner and both ranges with the calibration on, held
# off and with the class forced one and two off, and the ten mismatch samples at tt in both ranges
# on and held off, each in its own patched copy under build/calibration. Outside CI, about 64 ramps;
# the tables go to build/calibration/table.md and mismatch.md (PART=corners or PART=mismatch for one).
JOBS ?= 2
PART ?= both
CROSSINGS := ss_cold_high,ff_hot_low,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high

# crossings: the short benches of every block once at each crossing of the ranges, outside CI;
# the table goes to build/signoff/crossings/spec/table.md
.PHONY: calibration-effect crossings tone
crossings: netlists
	signoff sim benches/crossings.toml detector startup loop fullscale step function --corner $(CROSSINGS) -j $(JOBS)

# tone: the whole circuit on transistors through a coherent tone of 1024 updates, and the model on the
# same codes, at each locked corner and both ranges, outside CI. One run at tt takes under an hour;
# each run prints its figures, and keeps them with tone.csv in build/signoff/tone.sim.tone/spec/tone.
TONE_CORNERS ?= tt,ss_cold,ss_hot,ff_cold
tone: netlists
	signoff sim benches/tone.toml tone --corner $(TONE_CORNERS) --at range_ma=1,2 -j $(JOBS)

calibration-effect:
	$(PYTHON) python/calibration_effect.py --jobs $(JOBS) --part $(PART)

# layout: the drawn blocks and the schematics that LVS holds them to. Magic drops
# to its prompt on a Tcl error, so stdin is closed and the old GDS is removed first.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN))) build/lvs/ts_unary_array.spice build/xschem/ts_decap.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# The array's schematic in one file with its cell, for LVS and for --schematic runs
build/lvs/ts_unary_array.spice: build/xschem/ts_cell_unary.spice spice/ts_unary_array.spice
	@mkdir -p $(@D)
	{ echo '* ts_unary_array and ts_cell_unary'; cat build/xschem/ts_cell_unary.spice spice/ts_unary_array.spice; } > $@

layout-plot: $(addprefix doc/,$(addsuffix .png,$(DRAWN)))

doc/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
