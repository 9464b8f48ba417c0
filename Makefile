CARGO ?= cargo
BOHTAP := target/release/bohtap
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all netlist gds test signoff clean

all: netlist gds

$(BOHTAP): $(SOURCES)
	$(CARGO) build --release --locked

netlist: $(BOHTAP)
	$(BOHTAP) netlist --out build/cells

gds: $(BOHTAP)
	$(BOHTAP) layout --out build/gds

test: all
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/dac8.toml

clean:
	rm -rf build target
