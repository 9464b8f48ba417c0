# CORNER CROSSINGS
BOHTAP ?= target/release/bohtap
CROSSINGS_LIST ?= tb/crossings.txt
CROSSINGS_LIMITS ?= signoff/dac8.limits.toml
CROSSINGS_TABLE ?= doc/crossings.rst
CROSSINGS ?=
CROSSING_FIGURES = $(foreach name,$(CROSSINGS),build/crossings/$(name)/static/figures.txt build/crossings/$(name)/settle/figures.txt)
CROSSING_ENV = BOHTAP=$(BOHTAP) CROSSINGS_LIST=$(CROSSINGS_LIST) CROSSINGS_LIMITS=$(CROSSINGS_LIMITS)

.PHONY: crossings crossing-runs

# The runs share the machine, so at most four go at once and all of them under nice.
# They go on past a failed run, and the table is then written anyway so that it names every run it lacks.
crossings: $(BOHTAP) build/cells/dac8.spice
	@names=$$($(CROSSING_ENV) sh tb/crossing.sh names) || exit 1; \
	status=0; \
	nice -n 10 $(MAKE) -f $(firstword $(MAKEFILE_LIST)) -j4 -k crossing-runs CROSSINGS="$$names" || status=1; \
	$(BOHTAP) crossings --runs build/crossings --list $(CROSSINGS_LIST) --limits $(CROSSINGS_LIMITS) --out $(CROSSINGS_TABLE) || status=1; \
	exit $$status

crossing-runs: $(CROSSING_FIGURES)
	@[ -n "$(CROSSING_FIGURES)" ] || { echo "crossing-runs: CROSSINGS must be given" >&2; exit 1; }

# make netlist writes every cell file each time, so it is not a prerequisite here, which would run every crossing again.
build/cells/dac8.spice:
	@echo "crossings: no $@, run make netlist first" >&2; exit 1

.PRECIOUS: build/crossings/%/static/run.txt build/crossings/%/settle/run.txt

build/crossings/%/static/run.txt: tb/static.sp tb/header.sh tb/crossing.sh $(CROSSINGS_LIST) $(CROSSINGS_LIMITS) build/cells/dac8.spice | $(BOHTAP)
	$(CROSSING_ENV) sh tb/crossing.sh run $* static

build/crossings/%/settle/run.txt: tb/settle.sp tb/header.sh tb/crossing.sh $(CROSSINGS_LIST) $(CROSSINGS_LIMITS) build/cells/dac8.spice | $(BOHTAP)
	$(CROSSING_ENV) sh tb/crossing.sh run $* settle

build/crossings/%/figures.txt: build/crossings/%/run.txt $(BOHTAP)
	$(CROSSING_ENV) sh tb/crossing.sh measure $(subst /, ,$*)
