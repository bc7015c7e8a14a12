#include "power_reports.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <sstream>

namespace power {

namespace {

bool starts(const std::string& line, const std::string& prefix)
{
    return line.compare(0, prefix.size(), prefix) == 0;
}

double read_number(const std::string& word, const std::string& where)
{
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0')
        throw Failure("unparsed delay \"" + word + "\" " + where);
    return value;
}

// every (min:typ:max) group of an IOPATH line divided by 1000, to four decimals
std::string nanoseconds(const std::string& line, const std::string& where)
{
    static const std::regex group(R"(\(([^()]*:[^()]*)\))");
    std::string out;
    auto rest = line.cbegin();
    int groups = 0;
    for (auto match = std::sregex_iterator(line.begin(), line.end(), group); match != std::sregex_iterator();
         ++match) {
        std::istringstream fields((*match)[1].str() + ":");
        std::string field;
        double value[3];
        int count = 0;
        while (std::getline(fields, field, ':')) {
            if (count == 3)
                throw Failure("a delay with more than three values " + where);
            value[count++] = read_number(field, where);
        }
        if (count != 3)
            throw Failure("a delay with " + std::to_string(count) + " values " + where);
        char text[96];
        std::snprintf(text, sizeof text, "(%.4f:%.4f:%.4f)", value[0] / 1000, value[1] / 1000, value[2] / 1000);
        out.append(rest, (*match)[0].first);
        out += text;
        rest = (*match)[0].second;
        ++groups;
    }
    if (groups == 0)
        throw Failure("an IOPATH with no delay " + where);
    out.append(rest, line.cend());
    return out;
}

}

std::string icarus_sdf(const std::string& sdf, const std::string& file)
{
    static const std::regex condition(R"(^ *\(COND )");
    static const std::regex conditional_path(R"(^ *\(IOPATH )");
    std::istringstream lines(sdf);
    std::string line;
    std::string out;
    bool held = false;
    bool top = false;
    bool check = false;
    bool conditional = false;
    int paths = 0;
    int number = 0;
    long depth = 0;
    while (std::getline(lines, line)) {
        ++number;
        depth += std::count(line.begin(), line.end(), '(') - std::count(line.begin(), line.end(), ')');
        const std::string where = "on line " + std::to_string(number) + " of " + file;
        if (starts(line, " (VOLTAGE ") || starts(line, " (PROCESS ") || starts(line, " (TEMPERATURE "))
            continue;

        // the top cell holds only wire delays
        if (held) {
            held = false;
            if (line.find("CELLTYPE \"hcg_ctrl\"") != std::string::npos) {
                top = true;
                continue;
            }
            out += " (CELL\n";
        }
        if (top) {
            if (line == " )")
                top = false;
            continue;
        }
        if (line == " (CELL") {
            held = true;
            continue;
        }

        if (check) {
            if (line == "  )")
                check = false;
            continue;
        }
        if (starts(line, "  (TIMINGCHECK")) {
            check = true;
            continue;
        }

        // a conditional arc is kept as a plain one
        if (std::regex_search(line, condition)) {
            conditional = true;
            continue;
        }
        if (conditional && std::regex_search(line, conditional_path) && !line.empty() && line.back() == ')')
            line.pop_back();
        conditional = false;

        if (line.find("(IOPATH ") != std::string::npos) {
            line = nanoseconds(line, where);
            ++paths;
        }
        out += line + "\n";
    }
    if (depth != 0 || held || top || check || conditional)
        throw Failure(file + " ends inside a block, cut short or garbled");
    if (paths == 0)
        throw Failure("no cell delay in " + file);
    return out;
}

std::string figure_line(const std::string& log, const std::string& name, const std::string& file)
{
    const std::regex whole("^" + name + R"( = [0-9.eE+-]+$)");
    std::istringstream lines(log);
    std::string line;
    std::string found;
    for (int number = 1; std::getline(lines, line); ++number) {
        if (std::regex_match(line, whole)) {
            const std::string value = line.substr(name.size() + 3);
            char* end = nullptr;
            std::strtod(value.c_str(), &end);
            if (*end != '\0')
                throw Failure("unparsed line " + std::to_string(number) + " of " + file + ": " + line);
            found = line;
        } else if (starts(line, name + " =")) {
            throw Failure("unparsed line " + std::to_string(number) + " of " + file + ": " + line);
        }
    }
    if (found.empty())
        throw Failure("no " + name + " in " + file);
    return found;
}

int unannotated_pins(const std::string& report, const std::string& file)
{
    static const std::regex count(R"(^unannotated +([0-9]+)$)");
    std::istringstream lines(report);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::smatch match;
        if (std::regex_match(line, match, count))
            return std::stoi(match[1]);
        if (starts(line, "unannotated"))
            throw Failure("unparsed line " + std::to_string(number) + " of " + file + ": " + line);
    }
    throw Failure("no unannotated count in " + file);
}

namespace {

const std::regex escaped_dot(R"(^SDF ERROR: typical\.sdf:[0-9]+: Cannot find [^ ]* in scope power_tb\.dut\.$)");

}

std::vector<std::string> sdf_messages(const std::string& log)
{
    std::vector<std::string> found;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (line.find("SDF") != std::string::npos && !std::regex_match(line, escaped_dot))
            found.push_back(line);
    return found;
}

int escaped_dot_messages(const std::string& log)
{
    int count = 0;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (std::regex_match(line, escaped_dot))
            ++count;
    return count;
}

bool has_line(const std::string& log, const std::string& wanted)
{
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (line == wanted)
            return true;
    return false;
}

std::vector<std::string> lines_starting(const std::string& log, const std::vector<std::string>& words)
{
    std::vector<std::string> found;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        for (const std::string& word : words)
            if (starts(line, word + " ")) {
                found.push_back(line);
                break;
            }
    return found;
}

}
