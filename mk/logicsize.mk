SEQ_LOCKSTEP_BUILD := $(BUILD)/logicsize
SEQ_LOCKSTEP := $(SEQ_LOCKSTEP_BUILD)/hcg_seq_lockstep
SEQ_LOCKSTEP_SOURCES := tb/logic/hcg_seq_lockstep_tb.sv tests/cases/logic-size/hcg_seq_reference.sv \
  rtl/hcg_seq.sv rtl/hcg_sar.sv rtl/hcg_pi.sv rtl/hcg_lock.sv

.PHONY: seq-lockstep

TEST_TARGETS += seq-lockstep

$(SEQ_LOCKSTEP): $(SEQ_LOCKSTEP_SOURCES) mk/logicsize.mk
	@mkdir -p $(SEQ_LOCKSTEP_BUILD)
	rm -rf $(SEQ_LOCKSTEP_BUILD)/obj
	verilator --binary --timing --no-sched-zero-delay -O2 -j 1 --top-module hcg_seq_lockstep_tb \
	  --Mdir $(SEQ_LOCKSTEP_BUILD)/obj -o $(abspath $@) $(SEQ_LOCKSTEP_SOURCES) > $(SEQ_LOCKSTEP_BUILD)/build.log 2>&1 \
	  || { cat $(SEQ_LOCKSTEP_BUILD)/build.log; exit 1; }

seq-lockstep: $(SEQ_LOCKSTEP)
	@$(SEQ_LOCKSTEP) > $(SEQ_LOCKSTEP_BUILD)/lockstep.log 2>&1; status=$$?; \
	grep "^FAIL\|^mismatch at\|^search register at\|^division at" $(SEQ_LOCKSTEP_BUILD)/lockstep.log; \
	result=$$(grep -E "^[0-9]+ passed, [0-9]+ failed$$" $(SEQ_LOCKSTEP_BUILD)/lockstep.log | tail -1); \
	echo "seq_lockstep: $${result:-no result}"; \
	[ $$status = 0 ] && case "$$result" in *" 0 failed") ;; *) exit 1 ;; esac
