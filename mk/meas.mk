MEAS_SOURCES := meas/waveform.cpp meas/edges.cpp meas/spur.cpp meas/power.cpp meas/command.cpp
MEAS_OBJECTS := $(MEAS_SOURCES:meas/%.cpp=$(BUILD)/meas/%.o)
MEAS_LIBRARY := $(BUILD)/meas/libmeas.a
MEAS_PROGRAM := $(BUILD)/meas/meas
MEAS_TEST := $(BUILD)/meas/meas_test
MEAS_LIBS := -lfftw3 -lm

.PHONY: meas meas-test

meas: $(MEAS_LIBRARY) $(MEAS_PROGRAM)

$(BUILD)/meas/%.o: meas/%.cpp meas/meas.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MEAS_LIBRARY): $(MEAS_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MEAS_PROGRAM): $(BUILD)/meas/main.o $(MEAS_LIBRARY)
	$(CXX) $(CXXFLAGS) $^ $(MEAS_LIBS) -o $@

$(BUILD)/meas/meas_test.o: tests/meas_test.cpp meas/meas.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -c $< -o $@

$(MEAS_TEST): $(BUILD)/meas/meas_test.o $(MEAS_LIBRARY)
	$(CXX) $(CXXFLAGS) $^ $(MEAS_LIBS) -o $@

# the test also runs the program on the files in tests/cases/meas
meas-test: $(MEAS_TEST) $(MEAS_PROGRAM)
	$(MEAS_TEST) tests/cases/meas $(MEAS_PROGRAM)

MARGINS := $(BUILD)/meas/margins

meas: $(MARGINS)

$(MARGINS): meas/margins.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $< -o $@
