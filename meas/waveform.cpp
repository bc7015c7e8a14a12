#include "meas.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

bool parse_number(const std::string& token, double& number)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    number = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(number);
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}

Waveform parse_waveform(std::istream& input, Layout layout, const std::string& source)
{
    std::vector<std::string> header;
    std::vector<std::vector<double>> rows;
    std::size_t columns = 0;
    std::string line;
    int line_number = 0;

    // rows
    while (std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";

        std::vector<double> row;
        row.reserve(tokens.size());
        std::size_t numeric = 0;
        std::string bad;
        for (const std::string& token : tokens) {
            double number;
            if (parse_number(token, number)) {
                row.push_back(number);
                ++numeric;
            } else if (bad.empty()) {
                bad = token;
            }
        }

        // a vector-name line is accepted only ahead of the data
        if (numeric == 0 && rows.empty() && header.empty()) {
            header = tokens;
            continue;
        }
        if (numeric != tokens.size())
            throw Error(where + "non-numeric or non-finite token '" + bad + "'");
        if (columns == 0)
            columns = row.size();
        if (row.size() != columns)
            throw Error(where + "ragged row with " + std::to_string(row.size()) + " columns, "
                        + std::to_string(columns) + " expected");
        rows.push_back(std::move(row));
    }
    if (input.bad())
        throw Error(source + ": read error");

    // shape
    if (rows.empty())
        throw Error(source + ": no data rows");
    if (rows.size() < 2)
        throw Error(source + ": only one data row");
    if (columns < 2)
        throw Error(source + ": a time column and at least one signal are needed");
    if (!header.empty() && header.size() != columns)
        throw Error(source + ": header has " + std::to_string(header.size()) + " names for "
                    + std::to_string(columns) + " columns");

    // layout
    bool repeated_time = columns >= 4 && columns % 2 == 0;
    for (std::size_t r = 0; r < rows.size() && repeated_time; ++r)
        for (std::size_t c = 2; c < columns; c += 2)
            if (rows[r][c] != rows[r][0]) {
                repeated_time = false;
                break;
            }
    if (layout == Layout::detect)
        layout = repeated_time ? Layout::pairs : Layout::plain;
    if (layout == Layout::pairs && columns > 2 && !repeated_time)
        throw Error(source + ": pairs layout requested but the time columns differ");

    Waveform wave;
    wave.layout = layout;
    const std::size_t stride = layout == Layout::pairs ? 2 : 1;
    const std::size_t count = layout == Layout::pairs ? columns / 2 : columns - 1;
    wave.signals.assign(count, {});
    wave.time.reserve(rows.size());
    for (auto& signal : wave.signals)
        signal.reserve(rows.size());
    for (std::size_t s = 0; s < count; ++s)
        wave.names.push_back(header.empty() ? std::string() : header[1 + s * stride]);

    // columns
    for (std::size_t r = 0; r < rows.size(); ++r) {
        if (r > 0 && rows[r][0] < rows[r - 1][0]) {
            std::ostringstream message;
            message << source << ": time goes back from " << rows[r - 1][0] << " to " << rows[r][0]
                    << " at data row " << r + 1;
            throw Error(message.str());
        }
        wave.time.push_back(rows[r][0]);
        for (std::size_t s = 0; s < count; ++s)
            wave.signals[s].push_back(rows[r][1 + s * stride]);
    }
    if (wave.time.back() <= wave.time.front())
        throw Error(source + ": time does not advance");
    return wave;
}

Waveform read_waveform(const std::string& path, Layout layout)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return parse_waveform(input, layout, path);
}

const std::vector<double>& find_signal(const Waveform& wave, const std::string& key)
{
    if (key.empty())
        throw Error("empty signal name");

    if (key.find_first_not_of("0123456789") == std::string::npos) {
        const unsigned long number = std::strtoul(key.c_str(), nullptr, 10);
        if (number < 1 || number > wave.signals.size())
            throw Error("signal " + key + " out of range, the file has "
                        + std::to_string(wave.signals.size()) + " signals");
        return wave.signals[number - 1];
    }

    for (std::size_t s = 0; s < wave.names.size(); ++s)
        if (wave.names[s] == key)
            return wave.signals[s];
    for (std::size_t s = 0; s < wave.names.size(); ++s)
        if (lower(wave.names[s]) == lower(key))
            return wave.signals[s];

    std::string known;
    for (const std::string& name : wave.names)
        if (!name.empty())
            known += " " + name;
    throw Error("no signal named '" + key + "'" + (known.empty() ? ", the file has no header" : ", known:" + known));
}

}
