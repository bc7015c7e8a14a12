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

# the table writer on small hand-made logs: a met row, a missed row, a wire = 2 twin, a bench
# that exited with an error, an unparsed line and a folder with no run
MARGIN_CASES := tests/cases/margins

margins-test: $(MARGINS)
	@passed=0; failed=0; out=$(BUILD)/meas/margins_test.txt; \
	check() { if eval "$$2"; then passed=$$((passed + 1)); else failed=$$((failed + 1)); echo "margins-test: $$1 failed"; fi; }; \
	$(MARGINS) wire --limits $(MARGIN_CASES)/limits.toml --corners tt,ss --benches dco \
	  --runs $(MARGIN_CASES)/one --wire2 $(MARGIN_CASES)/two > $$out 2> /dev/null; status=$$?; \
	check "exit on a miss" '[ $$status = 1 ]'; \
	check "no value first" 'grep -A1 -- "---|---|---" $$out | tail -1 | grep -q "| dco_low | at most 5 GHz | ss | 3.5 | no value |  |  no figure f_min_wire2_ghz |"'; \
	check "wire = 2 twin from the same run" 'grep -q "| dco_low | at most 5 GHz | tt | 4.1 | 4.05 | -0.05 | 0.95 |" $$out'; \
	check "worst corner first" 'grep -A1 "| dco_high | at least 8 GHz | ss" $$out | tail -1 | grep -q "| dco_high | at least 8 GHz | tt |"'; \
	check "missed row marked" 'grep -q "| dco_high | at least 8 GHz | ss | 8.7 | 7.9 | -0.8 | -0.1 (missed) bench exited with status 1 |" $$out'; \
	check "row at its own corners only" '[ $$(grep -c "| dco_power |" $$out) = 1 ]'; \
	check "count of misses" 'grep -q "^2 of the entries" $$out'; \
	$(MARGINS) wire --limits $(MARGIN_CASES)/limits.toml --corners tt --benches dco \
	  --runs $(MARGIN_CASES)/bad --wire2 $(MARGIN_CASES)/two > $$out 2> /dev/null; status=$$?; \
	check "unparsed line" '[ $$status = 1 ] && grep -q "unparsed line" $$out'; \
	$(MARGINS) corners --limits $(MARGIN_CASES)/limits.toml --corners tt,ss_cold --benches dco \
	  --runs $(MARGIN_CASES)/one > $$out 2> /dev/null; status=$$?; \
	check "missing run" '[ $$status = 1 ] && grep -q "| dco_low | at most 5 GHz | 4.1 | no value (no run) |" $$out'; \
	$(MARGINS) results --limits $(MARGIN_CASES)/limits.toml --corners tt,ss --benches dco \
	  --runs $(MARGIN_CASES)/one > $$out 2> /dev/null; status=$$?; \
	check "results: row at its own corners only" 'grep -A3 "^   \* - dco_power" $$out | tail -1 | grep -q "^     -$$"'; \
	check "results: no value at a judged corner" '[ $$status = 1 ] && grep -A3 "^   \* - dco_low_wire2$$" $$out | tail -1 | grep -q "no value (no figure f_min_wire2_ghz)"'; \
	$(MARGINS) wire --limits $(MARGIN_CASES)/nokit.toml --corners tt --benches dco \
	  --runs $(MARGIN_CASES)/one --wire2 $(MARGIN_CASES)/two > $$out 2> /dev/null; status=$$?; \
	check "missing limits file" '[ $$status = 2 ]'; \
	echo "margins: $$passed passed, $$failed failed"

TEST_TARGETS += margins-test
