# dervish-tank

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := whole startup tuning pushing standby wake calshift matrix_op matrix_ac model trim
TAIL_BENCHES := tail_dc tail_wake tail_events
BLOCK_BENCHES := buffer prescaler matrix_stress tanknoise pair_rest bias_noise tail_noise
DRAWN := vco_pair vco_tail vco_matrix
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup test unit signoff layout $(BENCHES) $(TAIL_BENCHES) $(BLOCK_BENCHES) logic flow shift iref-step fm-sidebands tail-2f0 leakage closed-loop calibration-cases search crossings cases plots clean

all: whole

# Install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Draw the layouts. Magic exits with 0 after a Tcl error, so each script
# deletes its old GDS first and the rule checks that a new one exists.
layout: $(LAYOUTS) $(MERGED)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $< </dev/null
	test -f $@

# The matrix script reads its MIM sizes from the schematic
build/layout/vco_matrix.gds: ip/vco_matrix.spice

# Extract each drawn block and fold its parallel fingers, which the oscillator
# benches simulate about five times faster with the same capacitance
build/merged/%.spice: build/layout/%.gds ip/%.spice tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Run one bench at one corner, for example: make tuning CORNER=ss_cold
$(BENCHES): setup layout
	signoff sim signoff/vco.toml $@ --corner $(CORNER) --samples 0

# Run one bench of the drawn tail at one corner, extracted
$(TAIL_BENCHES): setup layout
	signoff sim signoff/vco_tail.toml $@ --corner $(CORNER)

# Run one block bench at one corner, for example: make buffer CORNER=ff_hot
$(BLOCK_BENCHES): setup
	signoff sim benches/blocks.toml $@ --corner $(CORNER)

# Run the calibration testbench and reset test in Icarus
logic:
	$(PYTHON) benches/logic.py build/logic

# Run the stock OpenROAD flow on vco_cal and time it at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py build/flow

# Add 100 fF across the tank in the model and the tuning bench and compare
# the shifts (not part of CI, about 8 CPU-minutes)
shift: setup layout
	signoff sim benches/shift.toml shift --corner $(CORNER) --out build/shift

# Step the reference current by 10 uA at code 3 on the whole oscillator, for
# the model's gain from the tail (not part of CI, about 2 CPU-minutes)
iref-step: setup layout
	signoff sim benches/iref_step.toml iref_step --corner $(CORNER) --out build/iref_step

# Compare the FM sidebands of 1 MHz tones on iref and vco_bias's supply with the model
fm-sidebands: setup layout
	signoff sim benches/fm.toml fm_sidebands --corner $(CORNER) --out build/fm

# Turn a 1 uA tone on the tail near twice the carrier into a phase-noise term
# beside the model's (not part of CI, about 15 CPU-minutes)
tail-2f0: setup layout
	signoff sim benches/tail_2f0.toml tail_2f0 --corner $(CORNER) --out build/tail_2f0/$(CORNER)

# Split the standby current among the blocks of vco_top, at ff_hot unless
# CORNER is given (not part of CI, a few seconds)
leakage: CORNER = ff_hot
leakage: setup layout
	signoff sim benches/leakage.toml leakage --corner $(CORNER) --out build/leakage/$(CORNER)

# Close vco_cal around the whole oscillator in ngspice, with a short window
# and a 67 MHz reference (not part of CI, about 115 CPU-minutes a corner)
closed-loop: setup layout
	signoff sim benches/closed_loop.toml closed_loop --corner $(CORNER) --out build/closed_loop/$(CORNER)

# Write the calibration testbench's corner cases from the trim runs of the
# last sign-off, for example: make calibration-cases LABEL="signoff run of 1a2b3c4"
calibration-cases:
	$(PYTHON) tools/calibration_cases.py --run build/signoff/vco/spec/trim --label "$(LABEL)"

# Run the unit tests of the measurements, then the whole sign-off
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# Print each configuration's wall time, so that a slow machine shows where
# the time goes
signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "$$config: $$(( $$(date +%s) - start )) s of wall time"; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# Size the matrix over the cases of tools/matrix_cases.csv (about 2 minutes)
search:
	$(PYTHON) tools/matrix_search.py --write

# Run the main benches at every crossing of benches/crossings.toml (not part
# of CI, about 2 CPU-hours), and the tuning and matrix runs that the sizing
# search reads at the sign-off corners and crossings
CROSSING_BENCHES := rest whole startup tuning matrix_ac trim
crossings: setup layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j $(shell nproc) --out build/crossings
	signoff sim signoff/vco.toml tuning matrix_ac --samples 0 -j 3 --out build/corners

# Measure the fixed tank capacitance from those runs and size the matrix
cases: crossings
	$(PYTHON) tools/fixed_capacitance.py build/corners build/crossings --config signoff/vco.toml --config benches/crossings.toml --netlist extracted

# Draw the datasheet's curves from the last sign-off run, and the layouts, for
# example: make plots LABEL="signoff run of 1a2b3c4"
plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_tuning.py --label "$(LABEL)"
	$(PYTHON) tools/plot_startup.py --run build/signoff/vco/spec/startup --end 100 --label "$(LABEL)"
	$(PYTHON) tools/plot_phase_noise.py --run build/signoff/vco/spec/model --label "$(LABEL)"
	$(PYTHON) tools/plot_calibration.py tests/cases/cal_tt.txt --work build/plots/calibration --label "$(LABEL)"
	for cell in $(DRAWN); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

clean:
	rm -rf build
