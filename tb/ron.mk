# SWITCH CHARACTERISATION
BOHTAP ?= target/release/bohtap
RON_LIMITS ?= signoff/dac8.limits.toml
RON_CORNERS ?=
RON_STEMS ?=
RON_FILES = $(foreach corner,$(RON_CORNERS),$(foreach stem,$(RON_STEMS),build/ron/$(corner)/$(stem).csv))

.PHONY: ron ron-files

# Empty lists are filled from bohtap only once it is built, because a parse-time $(shell) would quietly give no runs.
ron: $(BOHTAP)
	@corners='$(RON_CORNERS)'; \
	stems='$(RON_STEMS)'; \
	if [ -z "$$corners" ]; then \
		list=$$($(BOHTAP) corners $(RON_LIMITS)) || exit 1; \
		corners=$$(printf '%s\n' "$$list" | awk '{ printf "%s ", $$1 }'); \
	fi; \
	if [ -z "$$stems" ]; then \
		list=$$($(BOHTAP) grid) || exit 1; \
		stems=$$(printf '%s\n' "$$list" | awk '{ printf "%s ", $$1 }'); \
	fi; \
	if [ -z "$$corners" ] || [ -z "$$stems" ]; then \
		echo "ron: no corners or no grid points" >&2; \
		exit 1; \
	fi; \
	cores=$$(nproc) || exit 1; \
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -j$$cores ron-files RON_CORNERS="$$corners" RON_STEMS="$$stems"

ron-files: $(RON_FILES)
	@[ -n "$(RON_FILES)" ] || { echo "ron-files: RON_CORNERS and RON_STEMS must both be given" >&2; exit 1; }

build/ron/%.csv: tb/tg_sweep.sp tb/tg_sweep.sh tb/header.sh $(BOHTAP) $(RON_LIMITS)
	BOHTAP=$(BOHTAP) RON_LIMITS=$(RON_LIMITS) sh tb/tg_sweep.sh $(subst /, ,$*)
