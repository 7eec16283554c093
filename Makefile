# Lyncet build, benches and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
PYTHON ?= python3
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
CELLS := bias pfd pump_p pump_i ring clkbuf divider_front divn
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt
VDD ?= 1.8
comma := ,
TEMP ?= 27

.PHONY: all setup netlists lock test pytest signoff pending behavioural benches plots clean ring-tables loop \
	model-drift plot-noise layout plot-layout

all: netlists

# Python package and test tools
setup:
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"

# Leaf schematics to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/xschem $<
	@test -s $@

# Divider front end drawn in Magic
MAGIC ?= magic
layout: build/layout/divider_front.mag

build/layout/divider_front.mag: layout/divider_front.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/divider_front.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null
	@test -s $@

# Layout plot for the datasheet
plot-layout: layout
	$(PYTHON) -m lyncet.plot_layout build/layout/divider_front.gds doc/plots/divider_front_layout.png

# Lock bench at one corner and ratio: the whole transistor loop from a phase step, against the model
RATIO ?= 32
lock: setup netlists
	signoff sim signoff/lyncet.toml lock --corner $(CORNER) --at ratio=$(RATIO) --out build/lock/$(CORNER)_$(RATIO)

# Ring tuning tables of the three corners for tests/cases, from the schematic
RING_TABLE_CORNERS := tt ss_hot ff_cold

ring-tables: setup netlists
	signoff sim signoff/lyncet.toml ring_table --corner $(subst $(eval) ,$(comma),$(RING_TABLE_CORNERS)) \
		-j 2 --out build/ring_tables

# Phase-domain model at one corner: block runs, calibration and the loop figures
loop: setup netlists
	signoff sim signoff/lyncet.toml loop --corner $(CORNER) --out build/loop/$(CORNER)

# Temperature drift after calibration at tt (longer than the loop bench, so outside CI)
model-drift: setup netlists
	signoff sim signoff/lyncet.toml loop_drift --corner tt --out build/loop_drift

# Phase noise by source at tt, from the loop bench's run
plot-noise:
	$(PYTHON) -m lyncet.plot_noise build/loop/tt/spec/loop/tt/phase_noise.csv doc/plots/phase_noise_tt.png \
		--run "make loop, tt"

# What CI runs
test: setup netlists layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration at once, print each log and the open items whatever the verdict, and keep the
# worst exit code. The drawn front end's short run takes the cores that the loop's long lock runs leave free.
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/logs/signoff-$$name.*; \
		( $(SIGNOFF) run $$config > build/logs/signoff-$$name.log 2>&1; \
		  echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
		test "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Ideal loop for debugging the lock bench only
behavioural:
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/lyncet_behavioural.sp > behavioural.log
	$(PYTHON) -m lyncet.lockmeasure build/behavioural/behavioural

# Small block decks at one corner
benches: bench-bias bench-pfd bench-clkbuf

bench-%: netlists
	@mkdir -p build/benches
	sed -e '1a .lib $(KIT_LIB) $(CORNER)' -e '1a .param vdd=$(VDD)' -e '1a .temp $(TEMP)' benches/$*.sp > build/benches/$*.spice
	ngspice -b build/benches/$*.spice | tee build/benches/$*.log | grep -E '^[a-z_0-9]+ *= '

# Run that made the lock records, for the lock plot's title
LOCK_PLOT_RUN ?= signoff run of signoff/lyncet.toml, tt, 800 MHz

# Plots for the datasheet
plots:
	$(PYTHON) -m lyncet.plot_tuning build/signoff/lyncet/spec/ring/tt/tuning.csv --output doc/plots/ring_tuning_tt.png
	$(PYTHON) -m lyncet.plot_lock build/signoff/lyncet/spec/lock/tt/lock_errors.csv doc/plots/lock_transient_tt.png \
		--run "$(LOCK_PLOT_RUN)"

clean:
	rm -rf build
