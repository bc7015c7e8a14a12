RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_COSIM_SOURCES := rtl/hcg_cosim.sv $(filter-out rtl/hcg_cosim.sv,$(RTL_SOURCES))
RTL_COSIM_PARAMS ?= -GKP_AT_16=1024 -GKI_AT_16=256 -GTRACK_AT_RESET=1

.PHONY: rtl-lint rtl-cosim rtl-test

# every module linted as its own top, submodules found by name in rtl/
rtl-lint:
	@mkdir -p $(RTL_BUILD)
	@for file in $(RTL_SOURCES); do \
	  echo "verilator --lint-only -Wall $$file"; \
	  verilator --lint-only -Wall -y rtl +libext+.sv --top-module $$(basename $$file .sv) $$file \
	    || exit 1; \
	done
	yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang --top hcg_ctrl $(RTL_SOURCES); synth -top hcg_ctrl"

rtl-cosim: $(RTL_BUILD)/hcg_cosim.so

# vlnggen names its outputs after the first argument ending in .v, so the
# sources are copied under that extension, with hcg_cosim first. the smoke deck
# expects the gains and the start in RTL_COSIM_PARAMS.
# d_cosim lists the output vectors in the order of vlnggen's outputs.h, which
# every deck copies, so a build that orders them otherwise fails here.
RTL_COSIM_OUTPUTS := dtc_out,15,0 dout,31,0
$(RTL_BUILD)/hcg_cosim.so: $(RTL_COSIM_SOURCES) mk/rtl.mk
	@mkdir -p $(RTL_BUILD)/src
	rm -rf $@ $(RTL_BUILD)/hcg_cosim_obj_dir
	for file in $(RTL_COSIM_SOURCES); do cp $$file $(RTL_BUILD)/src/$$(basename $$file .sv).v; done
	cd $(RTL_BUILD) && ngspice -- vlnggen --build-jobs 1 --top-module hcg_cosim $(RTL_COSIM_PARAMS) \
	  $(patsubst rtl/%.sv,src/%.v,$(RTL_COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen failed, see $(RTL_BUILD)/vlnggen.log"; exit 1; }
	@order=$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(RTL_BUILD)/hcg_cosim_obj_dir/outputs.h | tr '\n' ' '); \
	[ "$$order" = "$(RTL_COSIM_OUTPUTS) " ] || { echo "outputs.h lists $$order, expected $(RTL_COSIM_OUTPUTS)"; rm -f $@; exit 1; }

# every bench runs before any verdict, so one failure does not hide another
RTL_LOGIC_SOURCES := $(filter-out rtl/hcg_cosim.sv,$(RTL_SOURCES)) rtl/hcg_cosim.sv

rtl-test: rtl-cosim
	@mkdir -p $(RTL_BUILD)
	@status=0; \
	iverilog -g2012 -Wall -o $(RTL_BUILD)/hcg_pi_tb.vvp tb/logic/hcg_pi_tb.sv rtl/hcg_pi.sv || status=1; \
	iverilog -g2012 -Wall -o $(RTL_BUILD)/hcg_lock_tb.vvp tb/logic/hcg_lock_tb.sv $(RTL_COSIM_SOURCES) \
	  > $(RTL_BUILD)/hcg_lock_tb.build.log 2>&1 || { cat $(RTL_BUILD)/hcg_lock_tb.build.log; status=1; }; \
	for bench in hcg_ctrl_tb hcg_reset_tb; do \
	  iverilog -g2012 -o $(RTL_BUILD)/$$bench.vvp tb/logic/$$bench.sv $(RTL_LOGIC_SOURCES) \
	    > $(RTL_BUILD)/$$bench.build.log 2>&1 || { cat $(RTL_BUILD)/$$bench.build.log; status=1; }; \
	done; \
	for bench in hcg_pi_tb hcg_lock_tb hcg_ctrl_tb hcg_reset_tb; do \
	  vvp -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log 2>&1; \
	done; \
	cd $(RTL_BUILD) && ngspice -b $(abspath tb/logic/cosim_smoke.sp) > cosim_smoke.log 2>&1; cd $(CURDIR); \
	for bench in hcg_pi_tb hcg_lock_tb hcg_ctrl_tb hcg_reset_tb cosim_smoke; do \
	  log=$(RTL_BUILD)/$$bench.log; \
	  grep "^FAIL\|^MISS" $$log; \
	  result=$$(grep -E "^[0-9]+ passed, [0-9]+ failed$$" $$log | tail -1); \
	  echo "$$bench: $${result:-no result}"; \
	  case "$$result" in *" 0 failed") ;; *) status=1 ;; esac; \
	done; \
	exit $$status
