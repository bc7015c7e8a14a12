BENCH_SOURCES := $(wildcard tb/bench/*.cpp)
BENCH_OBJECTS := $(BENCH_SOURCES:tb/bench/%.cpp=$(BUILD)/tb/bench/%.o)
BENCH_LIBRARY := $(BUILD)/tb/bench/libbench.a

.PHONY: bench-library

bench-library: $(BENCH_LIBRARY)

$(BUILD)/tb/bench/%.o: tb/bench/%.cpp $(wildcard tb/bench/*.hpp) meas/meas.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itb/bench -c $< -o $@

$(BENCH_LIBRARY): $(BENCH_OBJECTS)
	rm -f $@
	ar rcs $@ $^
