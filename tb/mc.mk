# MONTE CARLO
BOHTAP ?= target/release/bohtap
MC_LIMITS ?= signoff/dac8.limits.toml
MC_SAMPLES ?= 500
MC_CORNERS ?=
MC_NETLIST = build/mc/dac8.spice
MC_FILES = $(foreach seed,$(shell seq 1 $(MC_SAMPLES)),$(foreach corner,$(MC_CORNERS),build/mc/$(corner)/$(seed)/static.figures))
MC_UNITS = build/mc_units/tt/none/units.dat build/mc_units/tt/1/units.dat

.PHONY: mc mc-files mc-units mc-summary

# The corner list is filled from bohtap only once it is built, as in tb/ron.mk.
mc: $(BOHTAP)
	@corners='$(MC_CORNERS)'; \
	if [ -z "$$corners" ]; then \
		list=$$($(BOHTAP) corners $(MC_LIMITS)) || exit 1; \
		corners=$$(printf '%s\n' "$$list" | awk '{ printf "%s ", $$1 }'); \
	fi; \
	if [ -z "$$corners" ]; then \
		echo "mc: no corners" >&2; \
		exit 1; \
	fi; \
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) mc-files MC_CORNERS="$$corners" && \
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) mc-units && \
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) mc-summary

# Seed-major order, so that a partial run has the same number of samples at every corner.
mc-files: $(MC_FILES)
	@[ -n "$(MC_FILES)" ] || { echo "mc-files: MC_CORNERS and MC_SAMPLES must both be given" >&2; exit 1; }

# make netlist writes build/cells afresh every time, so the samples depend on a copy that changes
# only with the netlist's text, and a resumed run keeps the samples it has.
$(MC_NETLIST): netlist
	@mkdir -p $(@D)
	@cmp -s build/cells/dac8.spice $@ || cp build/cells/dac8.spice $@

# The checks in tb/mc.sh change no figures, so a change to it reruns no sample.
build/mc/%/static.figures: tb/static.sp tb/header.sh $(MC_NETLIST) | tb/mc.sh $(BOHTAP)
	BOHTAP=$(BOHTAP) MC_LIMITS=$(MC_LIMITS) sh tb/mc.sh $(subst /, ,$*)

# INSTANCE CHECK
mc-units: $(MC_UNITS) | $(BOHTAP)
	$(BOHTAP) mc-units $(MC_UNITS)

build/mc_units/tt/%/units.dat: tb/mc_units.sp tb/header.sh $(MC_NETLIST) | tb/mc.sh $(BOHTAP)
	BOHTAP=$(BOHTAP) MC_LIMITS=$(MC_LIMITS) MC_DECK=$(CURDIR)/tb/mc_units.sp MC_RUNS=$(CURDIR)/build/mc_units sh tb/mc.sh tt $*
	@[ -f $@ ] || { echo "mc-units: the deck wrote no $@" >&2; exit 1; }

mc-summary: $(BOHTAP)
	$(BOHTAP) mc --runs build/mc --units build/mc_units --design design/dac8.toml --limits $(MC_LIMITS) --samples $(MC_SAMPLES) --out doc/monte_carlo.rst
