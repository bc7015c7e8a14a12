DCO_PROGRAM := $(BUILD)/tb/dco

.PHONY: dco

all: dco

dco: $(DCO_PROGRAM)

$(DCO_PROGRAM): tb/dco/dco.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

DCO_TEST := $(BUILD)/tb/dco_test

.PHONY: dco-test

TEST_TARGETS += dco-test

dco-test: $(DCO_TEST)
	$(DCO_TEST)

$(DCO_TEST): tb/dco/dco_test.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

# all 256 fine codes at the 8 GHz band, to check the carry method; outside sign-off
.PHONY: dco-all-fine

dco-all-fine: $(DCO_PROGRAM)
	$(MAKE) --no-print-directory run-bench COMMAND="$(DCO_PROGRAM) --all-fine --no-wire2" CORNER=$(CORNER) RUN=$(RUN)
