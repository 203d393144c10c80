# Carrier hop generator
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: setup test unit signoff top op clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNED); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# the whole generator at the typical corner
top:
	signoff sim signoff/hopgen.toml top --corner tt

# operating point of every current source at every corner
op:
	$(PYTHON) scripts/op_table.py

clean:
	rm -rf build
