LOOP_PROGRAM := $(BUILD)/tb/loop

.PHONY: loop

loop: $(LOOP_PROGRAM)

# the libraries are named by their paths, because mk/meas.mk is read after this file
$(LOOP_PROGRAM): tb/loop/loop.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@
