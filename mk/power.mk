# the logic's power from a flow run's routed netlist and the activity of its simulation:
# make logic-power FLOW_RUN=<flow-run folder> [POWER_RUN=<work folder>] [POWER_CYCLES=2000]
POWER_RUN ?= $(BUILD)/logic-power
POWER_CYCLES ?= 2000
POWER_PROGRAM := $(BUILD)/tb/logic_power
POWER_TEST := $(BUILD)/tb/power_reports_test
POWER_SOURCES := tb/flow/power_reports.cpp tb/flow/power_reports.hpp tb/process/process.cpp tb/process/process.hpp

.PHONY: logic-power power-reports-test

all: $(POWER_PROGRAM)

$(POWER_PROGRAM): tb/flow/logic_power.cpp $(POWER_SOURCES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itb/process tb/flow/logic_power.cpp tb/flow/power_reports.cpp tb/process/process.cpp -o $@

logic-power: $(POWER_PROGRAM)
	@test -n "$(FLOW_RUN)" || { echo "give FLOW_RUN=<a folder written by make flow-run>" >&2; exit 1; }
	$(POWER_PROGRAM) --flow-run $(abspath $(FLOW_RUN)) --run $(abspath $(POWER_RUN)) --cycles $(POWER_CYCLES)

TEST_TARGETS += power-reports-test

power-reports-test: $(POWER_TEST)
	@$(POWER_TEST) tests/cases/logic-power

$(POWER_TEST): tb/flow/power_reports_test.cpp tb/process/checks.hpp $(POWER_SOURCES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itb/process tb/flow/power_reports_test.cpp tb/flow/power_reports.cpp tb/process/process.cpp -o $@
