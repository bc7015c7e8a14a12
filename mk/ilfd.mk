ILFD_PROGRAM := $(BUILD)/tb/ilfd

.PHONY: ilfd

all: ilfd

ilfd: $(ILFD_PROGRAM)

# the libraries are named by their paths, because mk/meas.mk is read after this file
$(ILFD_PROGRAM): tb/ilfd/ilfd.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

# the transistor ILFD and tspc_div at every N2 (or those named in N2) into the Verilated
# frequency detector; about 40 core-minutes a corner, so it is a make target and not a
# sign-off bench: make ilfd-ratio CORNER=ss RUN=/tmp/hcg/ilfd-ratio-ss N2="10 16"
ILFD_RATIO_PROGRAM := $(BUILD)/tb/ilfd_ratio

.PHONY: ilfd-ratio

all: $(ILFD_RATIO_PROGRAM)

$(ILFD_RATIO_PROGRAM): tb/ilfd/ratio.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

ilfd-ratio: $(ILFD_RATIO_PROGRAM)
	$(MAKE) --no-print-directory run-bench COMMAND="$(ILFD_RATIO_PROGRAM) $(N2)" CORNER=$(CORNER) RUN=$(RUN)

ILFD_TEST := $(BUILD)/tests/ilfd_test

.PHONY: ilfd-test

TEST_TARGETS += ilfd-test

$(ILFD_TEST): tests/ilfd_test.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

ilfd-test: $(ILFD_TEST)
	$(ILFD_TEST)
