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
	model-drift plot-noise layout plot-layout band-step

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
	$(PYTHON) -m lyncet.plot_layout build/layout/divider_front.gds doc/plots/divider_front_layout.png --width 480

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

# One band-changing ratio step at tt on transistors against the model (outside CI)
band-step: setup netlists layout
	signoff sim signoff/lyncet.toml band_step --corner tt --out build/band_step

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

# Sign off every configuration at once, print each log, the open items and the CPU time by bench whatever the
# verdict, and keep the worst exit code. The drawn front end's short run takes one core beside the loop's, whose
# pool fills every core.
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/logs/signoff-$$name.*; \
		jobs=$$(test $$name = divider_front && echo "-j 1"); \
		( $(SIGNOFF) run $$config $$jobs > build/logs/signoff-$$name.log 2>&1; \
		  echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
		test "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	$(MAKE) --no-print-directory run-cost || status=1; exit $$status

# CPU time of the last sign-off run, by bench and run
.PHONY: run-cost
run-cost:
	$(PYTHON) -m lyncet.run_cost $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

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

# Run that made the DVFS traces
DVFS_PLOT_RUN ?= make dvfs

# Plots for the datasheet
plots:
	$(PYTHON) -m lyncet.plot_tuning build/signoff/lyncet/spec/ring/tt/tuning.csv --output doc/plots/ring_tuning_tt.png
	$(PYTHON) -m lyncet.plot_lock build/signoff/lyncet/spec/lock/tt/lock_errors.csv doc/plots/lock_transient_tt.png \
		--run "$(LOCK_PLOT_RUN)"
	$(PYTHON) -m lyncet.plot_dvfs doc/plots/dvfs_sequence.png --run "$(DVFS_PLOT_RUN)" \
		$(foreach corner,tt ss_hot ff_cold,--trace $(corner) build/dvfs/spec/dvfs/$(corner)/dvfs_trace.csv)

# Each block's shortest bench at the crossings of the specification's ranges, outside CI, two simulations at a
# time. A run that fails leaves its figures missing, and the table counts each of them as a miss, so the loop does
# not stop on one. The divider runs at 800 MHz only. loop_margin's block runs start three ngspice processes of
# their own, so it runs alone on two cores.
CROSSINGS ?= ss_cold ff_hot_low ss_low_passives ff_high_passives
CROSSING_BENCHES := ring ring_floor divider_startup pump pump_codes pump_i pump_i_flags bias
CROSSING_CONFIG := signoff/crossings/lyncet.toml
CROSSING_FRONT_CONFIG := signoff/crossings/divider_front.toml

.PHONY: crossings
crossings: setup netlists layout
	@mkdir -p build/crossings/logs
	@for crossing in $(CROSSINGS); do \
		out=build/crossings/$$crossing; log=build/crossings/logs/$$crossing; \
		echo "== crossing $$crossing: $(CROSSING_BENCHES)"; \
		$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$crossing --samples 0 -j 2 \
			--out $$out/blocks > $$log-blocks.log 2>&1; \
		echo "== crossing $$crossing: divider and front"; \
		$(SIGNOFF) sim $(CROSSING_CONFIG) divider --corner $$crossing --samples 0 --at fin_mhz=800 \
			--out $$out/divider > $$log-divider.log 2>&1 & \
		$(SIGNOFF) sim $(CROSSING_FRONT_CONFIG) front --corner $$crossing --out $$out/front > $$log-front.log 2>&1; \
		wait; \
		echo "== crossing $$crossing: loop_margin"; \
		taskset -c 0,1 $(SIGNOFF) sim $(CROSSING_CONFIG) loop_margin --corner $$crossing -j 1 \
			--out $$out/loop_margin > $$log-loop_margin.log 2>&1; \
		cat $$log-*.log; \
	done
	$(PYTHON) -m lyncet.crossings_table build/crossings --crossings $(subst $(eval) ,$(comma),$(CROSSINGS)) \
		--run blocks=$(CROSSING_CONFIG):$(subst $(eval) ,$(comma),$(CROSSING_BENCHES)) \
		--run divider=$(CROSSING_CONFIG):divider:fin_mhz=800 \
		--run front=$(CROSSING_FRONT_CONFIG):front \
		--run loop_margin=$(CROSSING_CONFIG):loop_margin \
		--output build/crossings/table.md

# DVFS sequence at every corner: lyncet_ctrl in Icarus walks the model from 800 to 400 MHz and back (outside CI)
.PHONY: dvfs
dvfs: setup netlists
	signoff sim signoff/lyncet.toml dvfs --corner tt,ss_hot,ff_cold -j 1 --out build/dvfs

# Ten reference cycles on transistors at every ratio at CORNER, three runs at a time, then the table of the runs.
# The table prints even when a run fails, and counts a ratio without a run as a miss.
CYCLE_RATIOS ?= 16,17,18,19,20,21,22,23,24,25,26,27,28,29,30,31,32

.PHONY: ratio-cycles
ratio-cycles: setup netlists layout
	signoff sim signoff/lyncet.toml ratio_cycles --corner $(CORNER) --at ratio=$(CYCLE_RATIOS) -j 3 \
		--out build/ratio_cycles/$(CORNER); status=$$?; \
	$(PYTHON) -m lyncet.ratio_cycles --summary build/ratio_cycles/$(CORNER) --ratios $(CYCLE_RATIOS) && test $$status = 0

# Controller through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	bash flow/run.sh

clean:
	rm -rf build
