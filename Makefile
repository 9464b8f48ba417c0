CARGO ?= cargo
BOHTAP := target/release/bohtap
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all netlist gds test design signoff clean

all: netlist gds

$(BOHTAP): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(BOHTAP) design/dac8.toml
	$(BOHTAP) netlist --design design/dac8.toml --out build/cells

gds: $(BOHTAP) design/dac8.toml
	$(BOHTAP) layout --design design/dac8.toml --out build/gds

test: all
	$(CARGO) test --release --locked

design: ron
	$(BOHTAP) size --sweep build/ron --limits signoff/dac8.limits.toml --out design/dac8.toml

signoff: all
	signoff run signoff/dac8.toml

clean:
	rm -rf build target

include tb/ron.mk
include tb/mc.mk
