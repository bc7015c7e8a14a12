LOGIC_BENCH := $(BUILD)/tb/logic_bench
LOGIC_BENCH_TEST := $(BUILD)/tb/logic_bench_log_test
PROCESS_SOURCES := tb/process/process.cpp tb/process/process.hpp

.PHONY: logic-bench logic-bench-log-test

all: logic-bench

logic-bench: $(LOGIC_BENCH)

$(LOGIC_BENCH): tb/logic/logic_bench.cpp tb/logic/bench_log.cpp tb/logic/bench_log.hpp $(PROCESS_SOURCES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itb/process tb/logic/logic_bench.cpp tb/logic/bench_log.cpp tb/process/process.cpp -o $@

TEST_TARGETS += logic-bench-log-test

logic-bench-log-test: $(LOGIC_BENCH_TEST)
	@$(LOGIC_BENCH_TEST) tests/cases/logic-bench

$(LOGIC_BENCH_TEST): tb/logic/bench_log_test.cpp tb/logic/bench_log.cpp tb/logic/bench_log.hpp tb/process/checks.hpp $(PROCESS_SOURCES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itb/process tb/logic/bench_log_test.cpp tb/logic/bench_log.cpp tb/process/process.cpp -o $@
