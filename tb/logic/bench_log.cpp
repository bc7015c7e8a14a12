#include "bench_log.hpp"

#include <optional>
#include <regex>
#include <sstream>

namespace logic {

namespace {

struct Pattern {
    std::regex start;
    std::regex whole;
};

// the last match of each pattern, by its first group; a line that starts like a pattern must match it
std::vector<std::optional<std::string>> last_matches(const std::string& text, const std::vector<Pattern>& patterns,
                                                     const std::string& file)
{
    std::vector<std::optional<std::string>> found(patterns.size());
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        for (std::size_t k = 0; k < patterns.size(); ++k) {
            std::smatch match;
            if (std::regex_match(line, match, patterns[k].whole))
                found[k] = match[1];
            else if (std::regex_search(line, patterns[k].start))
                throw Failure("unparsed line " + std::to_string(number) + " of " + file + ": " + line);
        }
    }
    return found;
}

}

ControlResult read_control_log(const std::string& text, const std::string& file)
{
    static const std::vector<Pattern> patterns = {
        {std::regex("^[0-9]+ passed"), std::regex("^([0-9]+ passed, [0-9]+ failed)$")},
        {std::regex("^listed_misses"), std::regex("^listed_misses = ([0-9]+)$")},
        {std::regex("^worst cold start"), std::regex(R"(^worst cold start ([0-9]+(\.[0-9]+)?) us$)")},
    };
    const auto found = last_matches(text, patterns, file);
    if (!found[0])
        throw Failure("no closing count in " + file);
    if (!found[1])
        throw Failure("no listed_misses in " + file);
    if (!found[2])
        throw Failure("no worst cold start in " + file);

    ControlResult result;
    std::istringstream count(*found[0]);
    std::string word;
    count >> result.passed >> word >> result.failed;
    result.listed_misses = std::stoi(*found[1]);
    result.worst_cold_start_us = *found[2];
    return result;
}

int read_reset_log(const std::string& text, const std::string& file)
{
    static const std::vector<Pattern> patterns = {
        {std::regex("^reset_unknowns"), std::regex("^reset_unknowns = ([0-9]+)$")},
    };
    const auto found = last_matches(text, patterns, file);
    if (!found[0])
        throw Failure("no reset_unknowns in " + file);
    return std::stoi(*found[0]);
}

std::vector<std::string> failure_lines(const std::string& text, const std::string& file)
{
    std::vector<std::string> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.compare(0, 4, "FAIL") == 0 || line.compare(0, 4, "MISS") == 0)
            found.push_back(file + ":" + line);
    return found;
}

}
