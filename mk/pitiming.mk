PI_LOCKSTEP_BUILD := $(BUILD)/pitiming
PI_LOCKSTEP := $(PI_LOCKSTEP_BUILD)/hcg_pi_lockstep
PI_LOCKSTEP_SOURCES := tb/logic/hcg_pi_lockstep_tb.sv tests/cases/pi-timing/hcg_pi_reference.sv rtl/hcg_pi.sv

.PHONY: pi-lockstep

TEST_TARGETS += pi-lockstep

# verilator, because a million cycles take minutes in icarus
$(PI_LOCKSTEP): $(PI_LOCKSTEP_SOURCES) mk/pitiming.mk
	@mkdir -p $(PI_LOCKSTEP_BUILD)
	rm -rf $(PI_LOCKSTEP_BUILD)/obj
	verilator --binary --timing --no-sched-zero-delay -O2 -j 1 --top-module hcg_pi_lockstep_tb \
	  --Mdir $(PI_LOCKSTEP_BUILD)/obj -o $(abspath $@) $(PI_LOCKSTEP_SOURCES) > $(PI_LOCKSTEP_BUILD)/build.log 2>&1 \
	  || { cat $(PI_LOCKSTEP_BUILD)/build.log; exit 1; }

pi-lockstep: $(PI_LOCKSTEP)
	@$(PI_LOCKSTEP) > $(PI_LOCKSTEP_BUILD)/lockstep.log 2>&1; status=$$?; \
	grep "^FAIL\|^mismatch at" $(PI_LOCKSTEP_BUILD)/lockstep.log; \
	result=$$(grep -E "^[0-9]+ passed, [0-9]+ failed$$" $(PI_LOCKSTEP_BUILD)/lockstep.log | tail -1); \
	echo "pi_lockstep: $${result:-no result}"; \
	[ $$status = 0 ] && case "$$result" in *" 0 failed") ;; *) exit 1 ;; esac
