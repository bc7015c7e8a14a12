# a command bench at one corner in its own run folder, with the variables that signoff
# sets: make run-bench COMMAND=build/tb/dco CORNER=ss RUN=/tmp/hcg/dco-ss
# the netlist is an .include line for every block file, the form in which signoff hands over the
# listed cells
# the corner is any corner_<name> of the Makefile
CORNER ?= tt
SEED ?= 1

.PHONY: run-bench

run-bench: headers
	@test -n "$(COMMAND)" || { echo "name the bench program: COMMAND=..."; exit 1; }
	@test -n "$(corner_$(CORNER))" || { echo "no corner named $(CORNER) in the Makefile"; exit 1; }
	@$(MAKE) -s --no-print-directory $(BUILD)/corner/$(CORNER).sp
	@mkdir -p $(RUN)
	@for file in $(filter-out spice/henclockgen.sp,$(wildcard spice/*.sp)); do echo ".include \"$(abspath .)/$$file\""; done > $(RUN)/netlist.sp
	@set -- $(wordlist 2,6,$(corner_$(CORNER))); \
	  wire=$${WIRE:-$$5}; \
	  sed "s/^.param wire=.*/.param wire=$$wire/" $(BUILD)/corner/$(CORNER).sp > $(RUN)/header.sp; \
	  SIGNOFF_CORNER=$(CORNER) SIGNOFF_VDD=$$1 SIGNOFF_TEMP=$$2 SIGNOFF_RSCALE=$$3 SIGNOFF_CSCALE=$$4 \
	  SIGNOFF_WIRE=$$wire SIGNOFF_SEED=$(SEED) SIGNOFF_HEADER=$(abspath $(RUN))/header.sp \
	  SIGNOFF_NETLIST=$(abspath $(RUN))/netlist.sp SIGNOFF_DIR=$(abspath $(RUN)) PDK_ROOT=$(PDK_ROOT) \
	  $(COMMAND)
