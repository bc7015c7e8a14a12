MODEL_BUILD := $(BUILD)/model
MODEL_RTL ?= rtl
MODEL_PARAMS ?=
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_CORE_SOURCES := model/blocks.cpp model/analysis.cpp
MODEL_LOOP_SOURCES := model/loop.cpp model/run.cpp model/report.cpp model/step.cpp model/build.cpp
MODEL_CORE_OBJECTS := $(MODEL_CORE_SOURCES:model/%.cpp=$(MODEL_BUILD)/%.o)
MODEL_LOOP_OBJECTS := $(MODEL_LOOP_SOURCES:model/%.cpp=$(MODEL_BUILD)/%.o) $(MODEL_BUILD)/logic.o
MODEL_CORE_LIBRARY := $(MODEL_BUILD)/libmodelcore.a
MODEL_LIBRARY := $(MODEL_BUILD)/libmodel.a
MODEL_PROGRAM := $(MODEL_BUILD)/model
MODEL_TEST := $(MODEL_BUILD)/model_test
VERILATOR_INCLUDE = $(shell verilator --getenv VERILATOR_ROOT)/include
MODEL_LOGIC_LIBRARIES := $(MODEL_VERILATED)/libVhcg_ctrl.a $(MODEL_VERILATED)/libverilated.a

.PHONY: model model-test

all: model

model: $(MODEL_PROGRAM)

# hcg_ctrl through Verilator's C++ interface, one build job; the runtime is compiled
# with the project's flags
$(MODEL_VERILATED)/libVhcg_ctrl.a: $(wildcard $(MODEL_RTL)/*.sv) mk/model.mk
	rm -rf $(MODEL_VERILATED)
	verilator --cc --build -j 1 --Mdir $(MODEL_VERILATED) -y $(MODEL_RTL) +libext+.sv \
	  --top-module hcg_ctrl $(MODEL_PARAMS) -CFLAGS "-O2 -std=c++17" $(MODEL_RTL)/hcg_ctrl.sv > $(MODEL_BUILD)/verilator.log 2>&1 \
	  || { cat $(MODEL_BUILD)/verilator.log; exit 1; }

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/libVhcg_ctrl.a

$(MODEL_BUILD)/%.o: model/%.cpp model/model.hpp model/run.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/logic.o: model/logic.cpp model/model.hpp $(MODEL_VERILATED)/libVhcg_ctrl.a
	$(CXX) $(CXXFLAGS) -I$(MODEL_VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd -c $< -o $@

$(MODEL_CORE_LIBRARY): $(MODEL_CORE_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_LIBRARY): $(MODEL_CORE_OBJECTS) $(MODEL_LOOP_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_PROGRAM): $(MODEL_BUILD)/main.o $(MODEL_LIBRARY) $(MODEL_LOGIC_LIBRARIES)
	$(CXX) $(CXXFLAGS) -pthread $^ -ldl -o $@

$(MODEL_BUILD)/model_test.o: tests/model_test.cpp model/model.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -c $< -o $@

$(MODEL_TEST): $(MODEL_BUILD)/model_test.o $(MODEL_CORE_LIBRARY)
	$(CXX) $(CXXFLAGS) $^ -o $@

model-test: $(MODEL_TEST)
	$(MODEL_TEST) tests/cases/model

TEST_TARGETS += model-test

# the command bench: block measurements through the shared bench library, then the model
MODEL_BENCH := $(MODEL_BUILD)/bench

.PHONY: model-bench

all: model-bench

model-bench: $(MODEL_BENCH)

$(MODEL_BUILD)/bench.o: model/bench.cpp model/model.hpp model/run.hpp $(wildcard tb/bench/*.hpp) meas/meas.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -Itb/bench -Imeas -c $< -o $@

$(MODEL_BENCH): $(MODEL_BUILD)/bench.o $(MODEL_LIBRARY) $(MODEL_LOGIC_LIBRARIES) $(BUILD)/tb/bench/libbench.a $(BUILD)/meas/libmeas.a
	$(CXX) $(CXXFLAGS) -pthread $(MODEL_BUILD)/bench.o $(MODEL_LIBRARY) $(BUILD)/tb/bench/libbench.a \
	  $(BUILD)/meas/libmeas.a $(MODEL_LOGIC_LIBRARIES) -lfftw3 -ldl -lm -o $@
