# the edge noise of refbuf, tdc, ilfd and tspc_div alone, with the ilfd code and the tdc set
# point from a blocks file of the same corner, outside sign-off:
# make edge-noise BLOCKS=/tmp/hcg/blocks/d08a461/ss.txt CORNER=ss RUN=/tmp/hcg/noise/ss [ILFD_CODE=12]
EDGE_NOISE_PROGRAM := $(BUILD)/tb/edge_noise

.PHONY: edge-noise

all: $(EDGE_NOISE_PROGRAM)

# the libraries are named by their paths, because mk/meas.mk and mk/model.mk are read after this file
$(EDGE_NOISE_PROGRAM): tb/edge_noise/edge_noise.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp model/model.hpp \
  $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a $(BUILD)/model/libmodelcore.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench -Imodel $< $(BUILD)/model/libmodelcore.a $(BUILD)/tb/bench/libbench.a \
	  $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

edge-noise: $(EDGE_NOISE_PROGRAM)
	@test -n "$(BLOCKS)" || { echo "name the blocks file: BLOCKS=..."; exit 1; }
	$(MAKE) --no-print-directory run-bench COMMAND="$(abspath $(EDGE_NOISE_PROGRAM)) $(abspath $(BLOCKS)) $(ILFD_CODE)" CORNER=$(CORNER) RUN=$(RUN)

EDGE_NOISE_TEST := $(BUILD)/tests/edge_noise_test

.PHONY: edge-noise-test

TEST_TARGETS += edge-noise-test

$(EDGE_NOISE_TEST): tests/edge_noise_test.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp $(BUILD)/tb/bench/libbench.a \
  $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas -Itb/bench $< $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a -lfftw3 -lm -o $@

edge-noise-test: $(EDGE_NOISE_TEST)
	$(EDGE_NOISE_TEST)
