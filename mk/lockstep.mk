# lockstep tests: a module against its previous version, cycle by cycle, in verilator,
# because a million cycles take minutes in icarus
LOCKSTEP_TESTS := pi seq dtc
lockstep_sources_pi := tb/logic/hcg_pi_lockstep_tb.sv tests/cases/pi-timing/hcg_pi_reference.sv rtl/hcg_pi.sv
lockstep_sources_seq := tb/logic/hcg_seq_lockstep_tb.sv tests/cases/logic-size/hcg_seq_reference.sv \
  rtl/hcg_seq.sv rtl/hcg_sar.sv rtl/hcg_pi.sv rtl/hcg_lock.sv
lockstep_sources_dtc := tb/logic/hcg_dtc_lockstep_tb.sv tests/cases/dtc-size/hcg_dtc_reference.sv rtl/hcg_dtc.sv

# lines of the log printed with the count
lockstep_report_pi := ^FAIL\|^mismatch at
lockstep_report_seq := ^FAIL\|^mismatch at\|^search register at\|^division at
lockstep_report_dtc := ^FAIL\|^mismatch at

LOCKSTEP_TARGETS := $(LOCKSTEP_TESTS:%=%-lockstep)

.PHONY: $(LOCKSTEP_TARGETS)

TEST_TARGETS += $(LOCKSTEP_TARGETS)

$(foreach test,$(LOCKSTEP_TESTS),$(eval $(BUILD)/lockstep/$(test)/run: $(lockstep_sources_$(test))))

$(BUILD)/lockstep/%/run: mk/lockstep.mk
	@mkdir -p $(dir $@)
	rm -rf $(dir $@)obj
	verilator --binary --timing --no-sched-zero-delay -O2 -j 1 --top-module hcg_$*_lockstep_tb \
	  --Mdir $(dir $@)obj -o $(abspath $@) $(lockstep_sources_$*) > $(dir $@)build.log 2>&1 \
	  || { cat $(dir $@)build.log; exit 1; }

$(LOCKSTEP_TARGETS): %-lockstep: $(BUILD)/lockstep/%/run
	@$< > $(dir $<)lockstep.log 2>&1; status=$$?; \
	grep "$(lockstep_report_$*)" $(dir $<)lockstep.log; \
	result=$$(grep -E "^[0-9]+ passed, [0-9]+ failed$$" $(dir $<)lockstep.log | tail -1); \
	echo "$*_lockstep: $${result:-no result}"; \
	[ $$status = 0 ] && case "$$result" in *" 0 failed") ;; *) exit 1 ;; esac
