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

# 32 mismatch seeds at tt, ss and ff, outside CI, written to doc/dcc-mismatch.md
DCC_SWEEP_RUN ?= /tmp/hcg/dcc-sweep

.PHONY: dcc-sweep

dcc-sweep: $(DCC_PROGRAM) headers
	tb/dcc/mismatch_sweep.sh $(DCC_SWEEP_RUN) doc/dcc-mismatch.md

# rewrites doc/dcc-mismatch.md from the batches of an earlier sweep
.PHONY: dcc-sweep-report

dcc-sweep-report:
	tb/dcc/mismatch_report.sh $(DCC_SWEEP_RUN) doc/dcc-mismatch.md
