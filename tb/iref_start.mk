# VREF CURRENT FROM EACH START OF THE LOAD
START_LIMITS ?= signoff/dac8.limits.toml
START_CORNERS ?=
START_FILES = $(foreach corner,$(START_CORNERS),build/iref_start/$(corner).txt)

.PHONY: iref-start iref-start-files

# A study outside CI and signoff. The summary gives each corner's figures from each start.
iref-start: $(BOHTAP) netlist
	@list=$$($(BOHTAP) corners $(START_LIMITS)) || exit 1; \
	corners=$$(printf '%s\n' "$$list" | awk '{ printf "%s ", $$1 }'); \
	[ -n "$$corners" ] || { echo "iref-start: no corners" >&2; exit 1; }; \
	cores=$$(nproc) || exit 1; \
	nice -n 10 $(MAKE) -f $(firstword $(MAKEFILE_LIST)) -j$$cores iref-start-files START_CORNERS="$$corners" || exit 1; \
	for corner in $$corners; do \
		awk -v corner=$$corner '!/^#/ { printf "%-11s %-8s OUT %8.4f V  ramp peak %8.2f uA  final %7.2f uA  excess %7.4f pC  step peak %8.2f uA  excess %7.4f pC\n", corner, $$1, $$2, $$3, $$4, $$5, $$6, $$8 }' build/iref_start/$$corner.txt || exit 1; \
	done

iref-start-files: $(START_FILES)
	@[ -n "$(START_FILES)" ] || { echo "iref-start-files: START_CORNERS must be given" >&2; exit 1; }

build/iref_start/%.txt: tb/iref_start.sp tb/iref_start.sh tb/header.sh build/cells/dac8.spice | $(BOHTAP)
	BOHTAP=$(BOHTAP) START_LIMITS=$(START_LIMITS) sh tb/iref_start.sh $*
