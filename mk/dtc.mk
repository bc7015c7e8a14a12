DTC_PROGRAM := $(BUILD)/tb/dtc

.PHONY: dtc

all: dtc

dtc: $(DTC_PROGRAM)

$(DTC_PROGRAM): tb/dtc/dtc.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

DTC_TEST := $(BUILD)/tests/dtc_test

.PHONY: dtc-test

TEST_TARGETS += dtc-test

$(DTC_TEST): tests/dtc_test.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

dtc-test: $(DTC_TEST)
	$(DTC_TEST)
