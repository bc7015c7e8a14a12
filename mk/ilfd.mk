ILFD_PROGRAM := $(BUILD)/tb/ilfd

.PHONY: ilfd

all: ilfd

ilfd: $(ILFD_PROGRAM)

# the libraries are named by their paths, because mk/meas.mk is read after this file
$(ILFD_PROGRAM): tb/ilfd/ilfd.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@
