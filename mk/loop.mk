LOOP_PROGRAM := $(BUILD)/tb/loop
TDC_PROBE := $(BUILD)/tb/tdc_probe
LOOP_LINK := $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm
LOOP_MODEL := $(BUILD)/model/libmodel.a $(BUILD)/model/verilated/libVhcg_ctrl.a $(BUILD)/model/verilated/libverilated.a

.PHONY: loop tdc-probe

all: loop tdc-probe

loop: $(LOOP_PROGRAM)

tdc-probe: $(TDC_PROBE)

# the libraries are named by their paths, because mk/meas.mk and mk/model.mk are read after this file
$(LOOP_PROGRAM): tb/loop/loop.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp model/model.hpp $(BUILD)/tb/bench/libbench.a \
  $(BUILD)/meas/libmeas.a $(LOOP_MODEL)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench -Imodel $< $(LOOP_MODEL) $(LOOP_LINK) -ldl -o $@

$(TDC_PROBE): tb/loop/tdc_probe.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itb/bench $< $(LOOP_LINK) -o $@

TDC_TEST := $(BUILD)/tb/tdc_test

.PHONY: tdc-test

$(TDC_TEST): tb/loop/tdc_test.cpp tb/bench/tdc.hpp tb/bench/bench.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itb/bench $< $(LOOP_LINK) -o $@

tdc-test: $(TDC_TEST)
	$(TDC_TEST)

TEST_TARGETS += tdc-test

TDC_HISTORY_TEST := $(BUILD)/tb/tdc_history_test

.PHONY: tdc-history-test

$(TDC_HISTORY_TEST): tb/loop/tdc_history_test.cpp tb/bench/tdc.hpp tb/bench/bench.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itb/bench $< $(LOOP_LINK) -o $@

tdc-history-test: $(TDC_HISTORY_TEST)
	$(TDC_HISTORY_TEST)

TEST_TARGETS += tdc-history-test
