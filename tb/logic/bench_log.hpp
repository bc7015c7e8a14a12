#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace logic {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the closing lines of hcg_ctrl_tb's log; the cold start keeps the text of the log
struct ControlResult {
    int passed = 0;
    int failed = 0;
    int listed_misses = 0;
    std::string worst_cold_start_us;
};

// the last line of each kind counts, as the bench may print a line more than once. a line
// that starts like one of them and does not read as one is a Failure
ControlResult read_control_log(const std::string& text, const std::string& file);

// reset_unknowns of hcg_reset_tb's log
int read_reset_log(const std::string& text, const std::string& file);

// the FAIL and MISS lines of a log, each after the file's name
std::vector<std::string> failure_lines(const std::string& text, const std::string& file);

}
