FLOW_PROGRAM := $(BUILD)/tb/flow
FLOW_TEST := $(BUILD)/tb/flow_test
FLOW_LINK := $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm

.PHONY: flow flow-test flow-run

all: flow

flow: $(FLOW_PROGRAM)

$(FLOW_PROGRAM): tb/flow/flow.cpp tb/flow/flow_reports.cpp tb/flow/flow_reports.hpp tb/bench/bench.hpp \
  $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itb/bench tb/flow/flow.cpp tb/flow/flow_reports.cpp $(FLOW_LINK) -o $@

TEST_TARGETS += flow-test

flow-test: $(FLOW_TEST)
	$(FLOW_TEST)

$(FLOW_TEST): tb/flow/flow_test.cpp tb/flow/flow_reports.cpp tb/flow/flow_reports.hpp tb/bench/bench.hpp \
  $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itb/bench tb/flow/flow_test.cpp tb/flow/flow_reports.cpp $(FLOW_LINK) -o $@

# the whole flow once, as the sign-off bench runs it: make flow-run RUN=/tmp/flow
flow-run: $(FLOW_PROGRAM)
	@mkdir -p $(RUN)
	SIGNOFF_DIR=$(abspath $(RUN)) $(FLOW_PROGRAM)
