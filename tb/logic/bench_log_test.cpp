#include "bench_log.hpp"
#include "checks.hpp"
#include "process.hpp"

#include <functional>
#include <string>

namespace {

std::string cases = "tests/cases/logic-bench";

using checks::check;

void throws(const std::function<void()>& body, const std::string& name, const std::string& fragment)
{
    checks::throws<logic::Failure>(body, name, fragment);
}

std::string read_case(const std::string& name)
{
    return process::read_file(cases + "/" + name);
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    try {
        // logs of the bench at commit ff7277a
        const auto control = logic::read_control_log(read_case("hcg_ctrl_tb.log"), "hcg_ctrl_tb.log");
        check(control.passed == 582, "passed checks");
        check(control.failed == 0, "failed checks");
        check(control.listed_misses == 0, "listed misses");
        check(control.worst_cold_start_us == "16.54", "worst cold start kept as printed");
        check(logic::read_reset_log(read_case("hcg_reset_tb.log"), "hcg_reset_tb.log") == 0, "reset unknowns");
        check(logic::failure_lines(read_case("hcg_ctrl_tb.log"), "log").empty(), "no failure lines");

        // a hand-made log with a failed check and a listed miss
        const std::string failing = read_case("failed_checks.log");
        const auto misses = logic::read_control_log(failing, "failed_checks.log");
        check(misses.passed == 200 && misses.failed == 2 && misses.listed_misses == 1, "counts with failures");
        check(misses.worst_cold_start_us == "17.02", "cold start with failures");
        const auto lines = logic::failure_lines(failing, "failed_checks.log");
        check(lines.size() == 2 && lines[0].rfind("failed_checks.log:FAIL cold start", 0) == 0 &&
                  lines[1].rfind("failed_checks.log:MISS R1", 0) == 0,
              "failure lines named after their file");

        // logs that must not read
        throws([] { logic::read_control_log(read_case("garbled_listed_misses.log"), "g.log"); },
               "garbled listed_misses", "unparsed line 146 of g.log: listed_misses = none");
        throws([] { logic::read_control_log(read_case("cut_short.log"), "c.log"); }, "log cut short",
               "no closing count in c.log");
        throws([] { logic::read_reset_log(read_case("garbled_reset.log"), "r.log"); }, "garbled reset_unknowns",
               "unparsed line 2 of r.log");
        throws([] { logic::read_reset_log(read_case("hcg_ctrl_tb.log"), "hcg_ctrl_tb.log"); },
               "control log read as a reset log", "no reset_unknowns in hcg_ctrl_tb.log");
        throws([] { logic::read_control_log("worst cold start 16.54 us\n700 passed, 0 failed\n", "s.log"); },
               "no listed_misses line", "no listed_misses in s.log");
        throws([] { logic::read_control_log("listed_misses = 0\n700 passed, 0 failed\n", "s.log"); },
               "no cold start line", "no worst cold start in s.log");
        throws([] { logic::read_control_log("listed_misses = 0\nworst cold start 9.1 us\n700 passed, -1 failed\n",
                                            "s.log"); },
               "negative count", "unparsed line 3");
    } catch (const std::exception& error) {
        checks::check(false, error.what());
    }
    return checks::summary("logic_bench_log");
}
