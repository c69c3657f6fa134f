# dervish-tank

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := whole startup tuning pushing matrix_op matrix_ac
BLOCK_BENCHES := buffer prescaler matrix_stress tanknoise pair_rest bias_noise
DRAWN := vco_pair vco_tail vco_matrix
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup test unit signoff layout $(BENCHES) $(BLOCK_BENCHES) search crossings plots clean

all: whole

# Install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Draw the layouts. Magic exits with 0 after a Tcl error, so each script
# deletes its old GDS first and the rule checks that a new one exists.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $< </dev/null
	test -f $@

# The matrix script reads its MIM sizes from the schematic
build/layout/vco_matrix.gds: ip/vco_matrix.spice

# Run one bench at one corner, for example: make tuning CORNER=ss_cold
$(BENCHES): setup layout
	signoff sim signoff/vco.toml $@ --corner $(CORNER) --samples 0

# Run one block bench at one corner, for example: make buffer CORNER=ff_hot
$(BLOCK_BENCHES): setup
	signoff sim benches/blocks.toml $@ --corner $(CORNER)

# Run the unit tests of the measurements, then the whole sign-off
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Size the matrix by the three-corner search (about 2 minutes)
search:
	$(PYTHON) tools/matrix_search.py --cfix 0.40 0.40 0.41

# Run the crossing cases outside the corners (not part of CI)
crossings: setup
	signoff sim signoff/vco.toml whole --corner ff_hot --at vdd=1.62 --samples 0
	signoff sim signoff/vco.toml whole --corner ss_cold --at vdd=1.98 --samples 0

# Draw the tuning curves from the last sign-off run, and the layouts
plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_tuning.py
	for cell in $(DRAWN); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

clean:
	rm -rf build
