# the wire-load table and the crossings: every bench again outside sign-off, and the tables
# of rows that meas/margins.cpp writes from the benches' logs
WIRE_RUNS ?= $(BUILD)/wire
WIRE1_RUNS ?= $(BUILD)/signoff/henclockgen/spec
WIRE1_LABEL ?= the sign-off run in $(WIRE1_RUNS)
CROSS_RUNS ?= $(BUILD)/crossings
TABLE_JOBS ?= 4
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice tb model rtl meas || echo ", with changes not committed")

program_loop := $(BUILD)/tb/loop
program_model := $(BUILD)/model/bench
program_dcc := $(BUILD)/tb/dcc
program_dco := $(BUILD)/tb/dco
program_ilfd := $(BUILD)/tb/ilfd

# the crossings judge the corners at the wire scale of the specification, so the block
# benches leave out their doubled-wire runs there
crossing_args_dcc := --no-wire2
crossing_args_dco := --no-wire2
crossing_args_ilfd := --no-wire2

# longest first, so the loop at ff does not start last
WIRE_JOBS := loop:ff loop:tt loop:ss model:ff model:ss model:tt
comma := ,
empty :=
space := $(empty) $(empty)
CROSS_LIST := ss_cold,ff_hot,ss_fast_rc,ff_slow_rc
CROSS_CORNERS := $(subst $(comma), ,$(CROSS_LIST))
CROSS_JOBS := $(foreach b,dcc model dco ilfd,$(foreach c,$(CROSS_CORNERS),$(b):$(c)))

.PHONY: wire-table wire-runs wire-doc crossings crossing-runs crossing-doc bench-job datasheet-results

# one bench at one corner: make bench-job JOB=dco:ss RUNS=folder [WIRE=2]
bench-job:
	@bench=$(word 1,$(subst :, ,$(JOB))); corner=$(word 2,$(subst :, ,$(JOB))); \
	  dir=$(abspath $(RUNS))/$$bench/$$corner; rm -rf $$dir; mkdir -p $$dir; \
	  echo "started $$bench at $$corner"; echo "$(COMMIT)" > $$dir/commit; \
	  /usr/bin/time -f "%e %U %S" -o $$dir/time.log \
	    $(MAKE) -s --no-print-directory run-bench COMMAND="$(program_$(word 1,$(subst :, ,$(JOB)))) $(if $(CROSSING),$(crossing_args_$(word 1,$(subst :, ,$(JOB)))))" \
	    CORNER=$$corner RUN=$$dir > $$dir/command.log 2> $$dir/stderr.log; \
	  echo $$? > $$dir/status; echo "$$bench at $$corner: exit $$(cat $$dir/status), $$(tail -1 $$dir/time.log | cut -d' ' -f1) s"

# the wall and CPU time of each job, for the foot of a table
define job_times
  echo; echo "| bench | corner | commit | wall (s) | CPU (s) |"; echo "|---|---|---|---|---|"; \
  for job in $(2); do bench=$${job%%:*}; corner=$${job##*:}; \
    if [ -s $(1)/$$bench/$$corner/time.log ]; then \
      awk -v b=$$bench -v c=$$corner -v g="$$(cat $(1)/$$bench/$$corner/commit 2> /dev/null)" \
        'END {printf "| %s | %s | %s | %.0f | %.0f |\n", b, c, g, $$1, $$2 + $$3}' $(1)/$$bench/$$corner/time.log; \
    else echo "| $$bench | $$corner | not run | | |"; fi; done
endef

wire-runs: all
	@printf '%s\n' $(WIRE_JOBS) | xargs -P $(TABLE_JOBS) -I{} $(MAKE) -s --no-print-directory bench-job JOB={} RUNS=$(WIRE_RUNS) WIRE=2

wire-doc: $(MARGINS)
	@{ $(MARGINS) wire --limits signoff/henclockgen.limits.toml --corners tt,ss,ff --benches dco,ilfd,dcc,model,loop \
	    --runs $(WIRE1_RUNS) --runs-label "$(WIRE1_LABEL)" --wire2 $(WIRE_RUNS) \
	    --wire2-label "every bench run with WIRE=2 by make wire-runs, at the commits in the table of runs" \
	    --generator "make wire-table (meas/margins.cpp)"; status=$$?; \
	  $(call job_times,$(WIRE_RUNS),$(WIRE_JOBS)); exit $$status; } > doc/wire-table.md

wire-table:
	@$(MAKE) -s --no-print-directory wire-runs
	@$(MAKE) -s --no-print-directory wire-doc

crossing-runs: all
	@printf '%s\n' $(CROSS_JOBS) | xargs -P $(TABLE_JOBS) -I{} $(MAKE) -s --no-print-directory bench-job JOB={} RUNS=$(CROSS_RUNS) CROSSING=1

crossing-doc: $(MARGINS)
	@{ $(MARGINS) corners --limits signoff/henclockgen.limits.toml --corners $(CROSS_LIST) \
	    --benches dco,ilfd,dcc,model --runs $(CROSS_RUNS) \
	    --runs-label "each bench by make crossing-runs, at the commits in the table of runs; the dco, ilfd and dcc figures are from the schematic and the model figures from the loop model on blocks measured at the corner" \
	    --generator "make crossings (meas/margins.cpp)"; status=$$?; \
	  echo; echo "| corner | models | supply (V) | temperature (C) | rscale | cscale | wire |"; echo "|---|---|---|---|---|---|---|"; \
	  $(foreach c,$(CROSS_CORNERS),echo "| $(c) | $(subst $(space), | ,$(strip $(corner_$(c)))) |";) \
	  $(call job_times,$(CROSS_RUNS),$(CROSS_JOBS)); exit $$status; } > doc/crossings.md

crossings:
	@$(MAKE) -s --no-print-directory crossing-runs
	@$(MAKE) -s --no-print-directory crossing-doc

# the datasheet's table of results, from a sign-off run: make datasheet-results RESULTS_LABEL="..."
RESULTS_RUNS ?= $(BUILD)/signoff/henclockgen/spec
RESULTS_LABEL ?= the sign-off run in $(RESULTS_RUNS)

datasheet-results: $(MARGINS)
	@$(MARGINS) results --limits signoff/henclockgen.limits.toml --corners tt,ss,ff \
	  --benches dco,ilfd,dcc,dtc,model,loop,logic,flow --runs $(RESULTS_RUNS) --runs-label "$(RESULTS_LABEL)" \
	  --generator "make datasheet-results (meas/margins.cpp)" > doc/datasheet-results.rst
