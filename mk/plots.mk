# the datasheet's plots in doc/img from a folder of runs laid out as signoff's spec folder:
# make plots RUNS=<folder>, by default the last sign-off run of this tree
PLOT_PROGRAM := $(BUILD)/meas/plots
PLOT_RUNS = $(if $(RUNS),$(RUNS),$(BUILD)/signoff/henclockgen/spec)
PLOT_DATA ?= $(BUILD)/plots/data
PLOT_IMAGES ?= doc/img
PLOT_DCO_CORNERS ?= tt,ss,ff
PLOT_NOISE_CORNERS ?= tt,ss,ff
PLOT_COLD_START_CORNERS ?= tt
PLOT_LOOP_CORNERS ?= tt
plot_comma := ,
PLOT_MODEL_CORNERS = $(sort $(subst $(plot_comma), ,$(PLOT_NOISE_CORNERS),$(PLOT_COLD_START_CORNERS)))

# runs made through the project's runner when there is no sign-off run
PLOT_FRESH_RUNS := $(BUILD)/plots/runs
PLOT_JOBS ?= 2
PLOT_RUN_JOBS := loop:tt model:tt model:ss model:ff dco:tt dco:ss dco:ff

.PHONY: plots plot-runs plots-fresh

all: $(PLOT_PROGRAM)

$(PLOT_PROGRAM): meas/plots.cpp meas/meas.hpp $(MEAS_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas $< $(MEAS_LIBRARY) $(MEAS_LIBS) -o $@

# the model reruns on each corner's block records to write the cold start and the noise split
plots: $(PLOT_PROGRAM) $(MODEL_PROGRAM)
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is missing (make deps)"; exit 1; }
	@test -d $(PLOT_RUNS) || { echo "plots: no folder of runs $(PLOT_RUNS)"; exit 1; }
	@for corner in $(PLOT_MODEL_CORNERS); do \
	  blocks=$(PLOT_RUNS)/model/$$corner/blocks.txt; \
	  test -f $$blocks || { echo "plots: missing input file $$blocks"; exit 1; }; \
	  mkdir -p $(PLOT_DATA)/model/$$corner; \
	  $(MODEL_PROGRAM) --plot-data $$blocks $(PLOT_DATA)/model/$$corner || exit 1; \
	done
	@$(PLOT_PROGRAM) --runs $(PLOT_RUNS) --data $(PLOT_DATA) --images $(PLOT_IMAGES) --dco "$(PLOT_DCO_CORNERS)" \
	  --noise "$(PLOT_NOISE_CORNERS)" --cold-start "$(PLOT_COLD_START_CORNERS)" --loop "$(PLOT_LOOP_CORNERS)"

# the loop bench at tt alone takes about 70 minutes of wall time
plot-runs: all
	@printf '%s\n' $(PLOT_RUN_JOBS) | xargs -P $(PLOT_JOBS) -I{} $(MAKE) -s --no-print-directory bench-job JOB={} RUNS=$(PLOT_FRESH_RUNS)
	@for job in $(PLOT_RUN_JOBS); do \
	  status=$(PLOT_FRESH_RUNS)/$${job%%:*}/$${job##*:}/status; \
	  test "$$(cat $$status 2> /dev/null)" = 0 || { echo "plot-runs: $$job failed, see $$(dirname $$status)"; exit 1; }; \
	done

plots-fresh: plot-runs
	@$(MAKE) -s --no-print-directory plots RUNS=$(PLOT_FRESH_RUNS)

# the plots program on runs that the test writes itself: one complete set, and one spoilt input a case
PLOT_TEST := $(BUILD)/meas/plots_test

.PHONY: plots-test

TEST_TARGETS += plots-test

$(PLOT_TEST): meas/plots_test.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< -o $@

plots-test: $(PLOT_PROGRAM) $(PLOT_TEST)
	@$(PLOT_TEST) $(PLOT_PROGRAM) $(BUILD)/plots/test
