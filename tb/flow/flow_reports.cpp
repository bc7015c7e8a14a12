#include "flow_reports.hpp"

#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <regex>
#include <sstream>

namespace flow {

using bench::Failure;

std::map<std::string, double> read_metrics(const std::string& text)
{
    static const std::regex pair(R"re("([^"]+)"\s*:\s*(-?[0-9][0-9.eE+-]*|-?Infinity|NaN))re");
    std::map<std::string, double> metrics;
    for (auto match = std::sregex_iterator(text.begin(), text.end(), pair); match != std::sregex_iterator(); ++match) {
        const std::string word = (*match)[2];
        double value = std::numeric_limits<double>::quiet_NaN();
        if (word == "Infinity")
            value = std::numeric_limits<double>::infinity();
        else if (word == "-Infinity")
            value = -std::numeric_limits<double>::infinity();
        else if (word != "NaN")
            value = std::stod(word);
        metrics[(*match)[1]] = value;
    }
    return metrics;
}

double metric(const std::map<std::string, double>& metrics, const std::string& key, const std::string& file)
{
    const auto found = metrics.find(key);
    if (found == metrics.end())
        throw Failure("no " + key + " in " + file);
    if (!std::isfinite(found->second))
        throw Failure(key + " in " + file + " is not a number");
    return found->second;
}

namespace {

// a section runs from its heading line to the next ruled line of the report
void seek_section(std::istringstream& lines, const std::string& heading, const std::string& file)
{
    std::string line;
    while (std::getline(lines, line))
        if (line == heading)
            return;
    throw Failure("no section \"" + heading + "\" in " + file);
}

}

Path worst_path(const std::string& report, const std::string& heading, const std::string& file)
{
    std::istringstream lines(report);
    seek_section(lines, heading, file);
    std::string line;

    static const std::regex slack_line(R"(^\s*(-?[0-9]+(\.[0-9]+)?)\s+slack \((MET|VIOLATED)\)\s*$)");
    Path worst;
    worst.slack = std::numeric_limits<double>::infinity();
    std::string corner;
    while (std::getline(lines, line) && line.compare(0, 10, "==========") != 0) {
        if (line.compare(0, 8, "Corner: ") == 0)
            corner = line.substr(8);
        std::smatch match;
        if (!std::regex_match(line, match, slack_line))
            continue;
        if (corner.empty())
            throw Failure("a path with no corner in section \"" + heading + "\" of " + file);
        const double slack = std::stod(match[1]);
        if (slack < worst.slack)
            worst = {slack, corner};
        corner.clear();
    }
    if (!std::isfinite(worst.slack))
        throw Failure("no path in section \"" + heading + "\" of " + file);
    return worst;
}

double worst_slack(const std::string& report, const std::string& heading, const std::string& file)
{
    std::istringstream lines(report);
    seek_section(lines, heading, file);
    std::string line;

    static const std::regex slack_line(R"(^worst slack max (-?[0-9]+(\.[0-9]+)?)\s*$)");
    while (std::getline(lines, line) && line.compare(0, 10, "==========") != 0) {
        std::smatch match;
        if (std::regex_match(line, match, slack_line))
            return std::stod(match[1]);
        if (line.compare(0, 11, "worst slack") == 0)
            throw Failure("unreadable line in section \"" + heading + "\" of " + file + ": " + line);
    }
    throw Failure("no worst slack in section \"" + heading + "\" of " + file);
}

double corner_power(const std::string& report, const std::string& corner, const std::string& file)
{
    // the table of a corner follows its "Corner: NAME" line in the report_power section, and
    // its Total row ends with the total in W and the share, 100.0%. path reports name corners
    // in the same words, so the search starts at the section's heading.
    const std::size_t section = report.find(" report_power\n");
    if (section == std::string::npos)
        throw Failure("no report_power section in " + file);
    const std::string marker = "Corner: " + corner;
    const std::size_t at = report.find("\n" + marker + "\n", section);
    if (at == std::string::npos)
        throw Failure("no power table of corner " + corner + " in " + file);
    std::istringstream lines(report.substr(at + marker.size() + 2));
    static const std::regex total(R"(^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$)");
    int read = 0;
    for (std::string line; std::getline(lines, line) && read < 12; ++read) {
        if (line.compare(0, 7, "Corner:") == 0)
            break;
        std::smatch match;
        if (std::regex_match(line, match, total)) {
            double power = std::numeric_limits<double>::quiet_NaN();
            try {
                power = std::stod(match[4]);
            } catch (const std::exception&) {
            }
            if (!std::isfinite(power))
                throw Failure("unreadable total power of corner " + corner + " in " + file + ": " + line);
            return power;
        }
    }
    throw Failure("no Total row in the power table of corner " + corner + " in " + file);
}

int drc_violations(const std::string& report)
{
    int count = 0;
    std::istringstream lines(report);
    for (std::string line; std::getline(lines, line);)
        if (line.find("violation type:") != std::string::npos)
            ++count;
    return count;
}

int routed_violations(const std::string& log, const std::string& file)
{
    static const std::regex count(R"(Number of violations = ([0-9]+))");
    int last = -1;
    for (auto match = std::sregex_iterator(log.begin(), log.end(), count); match != std::sregex_iterator(); ++match)
        last = std::stoi((*match)[1]);
    if (last < 0)
        throw Failure("no violation count of the detailed router in " + file);
    return last;
}

}
