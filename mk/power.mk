# the logic's power from a flow run's routed netlist and the activity of its simulation:
# make logic-power FLOW_RUN=<flow-run folder> [POWER_RUN=<work folder>] [POWER_CYCLES=2000]
POWER_RUN ?= $(BUILD)/logic-power
POWER_CYCLES ?= 2000

.PHONY: logic-power

logic-power:
	@test -n "$(FLOW_RUN)" || { echo "give FLOW_RUN=<a folder written by make flow-run>" >&2; exit 1; }
	FLOW_RUN=$(abspath $(FLOW_RUN)) POWER_RUN=$(abspath $(POWER_RUN)) POWER_CYCLES=$(POWER_CYCLES) \
	  sh tb/flow/logic_power.sh
