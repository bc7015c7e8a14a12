DCO_PROGRAM := $(BUILD)/tb/dco

.PHONY: dco

all: dco

dco: $(DCO_PROGRAM)

$(DCO_PROGRAM): tb/dco/dco.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@
