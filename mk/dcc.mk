DCC_BUILD := $(BUILD)/dcc

.PHONY: dcc-rtl-test

dcc-rtl-test:
	@mkdir -p $(DCC_BUILD)
	@iverilog -g2012 -Wall -o $(DCC_BUILD)/hcg_dcc_tb.vvp tb/dcc/hcg_dcc_tb.sv rtl/hcg_dcc.sv
	@vvp -n $(DCC_BUILD)/hcg_dcc_tb.vvp > $(DCC_BUILD)/hcg_dcc_tb.log 2>&1; \
	  grep "^FAIL" $(DCC_BUILD)/hcg_dcc_tb.log; \
	  result=$$(grep -E "^[0-9]+ passed, [0-9]+ failed$$" $(DCC_BUILD)/hcg_dcc_tb.log | tail -1); \
	  echo "hcg_dcc_tb: $${result:-0 passed, 1 failed}"

TEST_TARGETS += dcc-rtl-test

DCC_PROGRAM := $(BUILD)/tb/dcc

.PHONY: dcc

all: dcc

dcc: $(DCC_PROGRAM)

$(DCC_PROGRAM): tb/dcc/dcc.cpp tb/dcc/code_search.hpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

DCC_SEARCH_TEST := $(BUILD)/tb/dcc_code_search_test

.PHONY: dcc-code-search-test

TEST_TARGETS += dcc-code-search-test

dcc-code-search-test: $(DCC_SEARCH_TEST)
	@$(DCC_SEARCH_TEST)

$(DCC_SEARCH_TEST): tb/dcc/code_search_test.cpp tb/dcc/code_search.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< -o $@

# 32 mismatch seeds at tt, ss and ff, outside CI, written to doc/dcc-mismatch.md; a smaller sweep
# names its own output: make dcc-sweep DCC_SWEEP_CORNERS=tt DCC_SWEEP_SEEDS=8 DCC_SWEEP_OUTPUT=/tmp/dcc.md
DCC_SWEEP_RUN ?= /tmp/hcg/dcc-sweep
DCC_SWEEP_OUTPUT ?= doc/dcc-mismatch.md
DCC_SWEEP_CORNERS ?= ss,tt,ff
DCC_SWEEP_SEEDS ?= 32
DCC_SWEEP := $(BUILD)/tb/dcc_sweep
DCC_SWEEP_TEST := $(BUILD)/tb/dcc_sweep_report_test
DCC_SWEEP_SOURCES := tb/dcc/sweep_report.cpp tb/dcc/sweep_report.hpp tb/process/process.cpp tb/process/process.hpp

.PHONY: dcc-sweep dcc-sweep-report dcc-sweep-report-test

all: $(DCC_SWEEP)

$(DCC_SWEEP): tb/dcc/mismatch_sweep.cpp $(DCC_SWEEP_SOURCES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itb/process tb/dcc/mismatch_sweep.cpp tb/dcc/sweep_report.cpp tb/process/process.cpp -o $@

dcc-sweep: $(DCC_SWEEP) $(DCC_PROGRAM) headers
	$(DCC_SWEEP) sweep $(DCC_SWEEP_RUN) $(DCC_SWEEP_OUTPUT) --corners $(DCC_SWEEP_CORNERS) --seeds $(DCC_SWEEP_SEEDS)

# rewrites the output from the batches of an earlier sweep
dcc-sweep-report: $(DCC_SWEEP)
	$(DCC_SWEEP) report $(DCC_SWEEP_RUN) $(DCC_SWEEP_OUTPUT) --corners $(DCC_SWEEP_CORNERS) --seeds $(DCC_SWEEP_SEEDS)

TEST_TARGETS += dcc-sweep-report-test

dcc-sweep-report-test: $(DCC_SWEEP_TEST)
	@$(DCC_SWEEP_TEST) tests/cases/dcc-sweep

$(DCC_SWEEP_TEST): tb/dcc/sweep_report_test.cpp tb/process/checks.hpp $(DCC_SWEEP_SOURCES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itb/process tb/dcc/sweep_report_test.cpp tb/dcc/sweep_report.cpp tb/process/process.cpp -o $@
