#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace power {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// OpenSTA's SDF rewritten for Icarus, whose SDF reader takes no COND, stops at a DELAY block
// left empty, and reads IOPATH values in the cell models' unit (ns) whatever the TIMESCALE
// says. The top cell (wire delays only) and the timing checks are dropped, a conditional arc
// is kept as a plain one, and every IOPATH value goes from ps to ns.
std::string icarus_sdf(const std::string& sdf, const std::string& file);

// the last "name = number" line of a log, as printed; a line that starts with "name =" and
// holds no number is a Failure
std::string figure_line(const std::string& log, const std::string& name, const std::string& file);

// the unannotated count of report_activity_annotation
int unannotated_pins(const std::string& report, const std::string& file);

// the lines of Icarus's log that name SDF, except the message for a flop whose name holds an
// escaped dot, which Icarus then finds under its whole name
std::vector<std::string> sdf_messages(const std::string& log);
int escaped_dot_messages(const std::string& log);

bool has_line(const std::string& log, const std::string& line);

// lines of a log that start with one of the words, each followed by a space
std::vector<std::string> lines_starting(const std::string& log, const std::vector<std::string>& words);

}
