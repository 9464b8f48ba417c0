CARGO ?= cargo
PYTHON ?= python3
BOHTAP := target/release/bohtap
VENV := build/venv
PYTHON_PACKAGES := numpy==2.4.6 pytest==9.2.0
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

STRINGS := coarse_string fine_string

.PHONY: all netlist gds rules check-layout test design signoff clean

all: netlist gds

$(BOHTAP): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(BOHTAP) design/dac8.toml
	$(BOHTAP) netlist --design design/dac8.toml --out build/cells

gds: $(BOHTAP) design/dac8.toml
	$(BOHTAP) layout --design design/dac8.toml --out build/gds

rules: gds
	rules/check_all.sh build/gds

# The agreement suite reads the switch sweep, so the sweep is made before it.
test: all ron rules check-layout $(VENV)/installed
	$(CARGO) test --release --locked
	PYTHONDONTWRITEBYTECODE=1 $(VENV)/bin/python -m pytest -p no:cacheprovider tests/agreement tests/rules

check-layout: gds
	for cell in $(STRINGS); do $(BOHTAP) check-layout build/gds/$$cell.gds || exit 1; done

$(VENV)/installed: Makefile
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir $(PYTHON_PACKAGES)
	echo $(PYTHON_PACKAGES) > $@

# The ramp terms are measured on the netlist of the design in hand (make ramp), so they are not
# made again here, where the design is about to be replaced.
design: ron
	$(BOHTAP) size --sweep build/ron --ramps build/ramp --limits signoff/dac8.limits.toml --out design/dac8.toml

signoff: all
	signoff run signoff/dac8.toml

clean:
	rm -rf build target

include tb/ron.mk
include tb/crossings.mk
include tb/mc.mk
include tb/ramp.mk
include tb/iref_start.mk
