# Carrier hop generator
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: setup test unit layout extract signoff top op plots noise crossed clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# what CI runs
test: unit extract signoff

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core and oscillator into build/layout, each with its own Magic log
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := hopcore lcvco
layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
		log=build/layout/$$cell.log; echo "$(MAGIC) layout/$$cell.tcl > $$log"; \
		$(MAGIC) layout/$$cell.tcl > $$log 2>&1 || { tail -20 $$log; exit 1; }; \
		if grep -q "^Error" $$log; then grep "^Error" $$log; exit 1; fi; \
	done

# each drawn cell's extraction, matched to its schematic, with each transistor's fingers merged
extract: layout
	@for cell in $(DRAWN); do \
		echo "signoff extract -D merged= signoff/$$cell.toml $$cell"; \
		signoff extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# each configuration's time on the clock and in CPU, for the README
signoff:
	@status=0; for config in $(SIGNED); do \
		TIMEFORMAT="$$config: %R s on the clock, %U s user and %S s system"; \
		time signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# the whole generator at the typical corner
top: extract
	signoff sim signoff/hopgen.toml top --corner tt

# each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
crossed: extract
	$(PYTHON) scripts/crossed.py

# operating point of every current source at every corner
op:
	$(PYTHON) scripts/op_table.py

# the datasheet's curves from the top and iso benches at tt and the model bench at tt and the extreme
# corners, and doc/hopcore.png and doc/lcvco.png from the layouts
PLOT_CORNERS := tt ss_hot ff_cold
plots: extract
	signoff sim signoff/hopgen.toml top --corner tt --out build/plots/top
	signoff sim signoff/hopgen.toml iso --corner tt --samples 0 --out build/plots/iso
	for corner in $(PLOT_CORNERS); do signoff sim signoff/hopgen.toml model --corner $$corner --out build/plots/model_$$corner || exit 1; done
	$(PYTHON) scripts/plots.py build/plots/top/spec/top/tt build/plots/iso/spec/iso/tt \
		$(foreach corner,$(PLOT_CORNERS),build/plots/model_$(corner)/spec/model/$(corner))
	$(PYTHON) scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py lcvco 500 1100

# phase noise estimate of the three oscillators at every corner, for the datasheet
noise: extract
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim signoff/hopgen.toml noise --corner $$corner --out build/noise_$$corner || exit 1; done

clean:
	rm -rf build
