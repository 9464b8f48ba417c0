# RAMP TERMS OF THE VREF CURRENT
BOHTAP ?= target/release/bohtap
RAMP_LIMITS ?= signoff/dac8.limits.toml
RAMP_CORNERS ?=
RAMP_NETLIST = build/ramp/dac8.spice
RAMP_FILES = $(foreach corner,$(RAMP_CORNERS),build/ramp/$(corner).txt)

.PHONY: ramp ramp-files

# The corner list is filled from bohtap only once it is built, as in tb/ron.mk.
ramp: $(BOHTAP)
	@corners='$(RAMP_CORNERS)'; \
	if [ -z "$$corners" ]; then \
		list=$$($(BOHTAP) corners $(RAMP_LIMITS)) || exit 1; \
		corners=$$(printf '%s\n' "$$list" | awk '{ printf "%s ", $$1 }'); \
	fi; \
	if [ -z "$$corners" ]; then \
		echo "ramp: no corners" >&2; \
		exit 1; \
	fi; \
	cores=$$(nproc) || exit 1; \
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -j$$cores ramp-files RAMP_CORNERS="$$corners"

ramp-files: $(RAMP_FILES)
	@[ -n "$(RAMP_FILES)" ] || { echo "ramp-files: RAMP_CORNERS must be given" >&2; exit 1; }

# As for the Monte Carlo runs, the terms depend on a copy of the netlist that changes only with its text.
$(RAMP_NETLIST): netlist
	@mkdir -p $(@D)
	@cmp -s build/cells/dac8.spice $@ || cp build/cells/dac8.spice $@

build/ramp/%.txt: tb/iref.sp tb/header.sh tb/ramp.sh $(RAMP_NETLIST) | $(BOHTAP)
	BOHTAP=$(BOHTAP) RAMP_LIMITS=$(RAMP_LIMITS) sh tb/ramp.sh $*
