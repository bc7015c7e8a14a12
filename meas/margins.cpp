#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Row {
    std::string name;
    std::string bench;
    std::string figure;
    std::string unit;
    std::optional<double> min;
    std::optional<double> max;
    std::vector<std::string> corners;
    bool stretch = false;

    double margin(double value) const { return min ? value - *min : *max - value; }
    bool met(double value) const { return margin(value) >= 0.0; }
    bool judged_at(const std::string& corner) const
    {
        return corners.empty() || std::find(corners.begin(), corners.end(), corner) != corners.end();
    }
};

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string unquote(std::string value)
{
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
        return value.substr(1, value.size() - 2);
    return value;
}

// the [[spec]] tables of the limits file; every other table is skipped
std::vector<Row> read_rows(const std::string& path)
{
    static const std::regex pair(R"(^\s*([a-z_]+)\s*=\s*(.*?)\s*$)");
    static const std::regex quoted(R"re("([^"]*)")re");
    std::vector<Row> rows;
    bool in_spec = false;
    std::istringstream lines(text_of(path));
    for (std::string line; std::getline(lines, line);) {
        if (const auto hash = line.find('#'); hash != std::string::npos && line.find('"') == std::string::npos)
            line.erase(hash);
        if (line.find_first_not_of(" \t") == std::string::npos)
            continue;
        if (line[0] == '[') {
            in_spec = line.rfind("[[spec]]", 0) == 0;
            if (in_spec)
                rows.emplace_back();
            continue;
        }
        if (!in_spec)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, pair))
            throw std::runtime_error(path + ": cannot read the line '" + line + "'");
        Row& row = rows.back();
        const std::string key = match[1];
        const std::string value = match[2];
        if (key == "name")
            row.name = unquote(value);
        else if (key == "figure") {
            const std::string figure = unquote(value);
            const auto dot = figure.find('.');
            if (dot == std::string::npos)
                throw std::runtime_error(path + ": the figure '" + figure + "' names no bench");
            row.bench = figure.substr(0, dot);
            row.figure = figure.substr(dot + 1);
        } else if (key == "min")
            row.min = std::stod(value);
        else if (key == "max")
            row.max = std::stod(value);
        else if (key == "unit")
            row.unit = unquote(value);
        else if (key == "stretch")
            row.stretch = value == "true";
        else if (key == "corners")
            for (auto word = std::sregex_iterator(value.begin(), value.end(), quoted); word != std::sregex_iterator(); ++word)
                row.corners.push_back((*word)[1]);
    }
    for (const Row& row : rows)
        if (row.name.empty() || row.figure.empty() || (!row.min && !row.max))
            throw std::runtime_error(path + ": a [[spec]] table lacks its name, figure or limit");
    return rows;
}

// one bench at one corner: its printed figures, or why there are none
struct Run {
    std::map<std::string, double> figures;
    std::string problem;
};

Run read_run(const std::string& folder, const std::string& bench, const std::string& corner)
{
    static const std::regex figure_start(R"(^[a-z_0-9]+ = )");
    static const std::regex figure_line(R"(^([a-z_0-9]+) = (\S+)$)");
    const std::string base = folder + "/" + bench + "/" + corner;
    Run run;
    std::ifstream log(base + "/command.log");
    if (!log) {
        run.problem = "no run";
        return run;
    }
    for (std::string line; std::getline(log, line);) {
        // a bench may print words between its figures, as sign-off reads it
        if (line.empty() || line[0] == '#' || !std::regex_search(line, figure_start))
            continue;
        std::smatch match;
        char* end = nullptr;
        if (std::regex_match(line, match, figure_line)) {
            const std::string number = match[2];
            const double value = std::strtod(number.c_str(), &end);
            if (*end == '\0' && std::isfinite(value)) {
                run.figures[match[1]] = value;
                continue;
            }
        }
        run.problem = "unparsed line '" + line + "'";
        return run;
    }

    // the project's runner leaves the bench's exit status beside its log; sign-off's folders have none
    std::ifstream status(base + "/status");
    int code = 0;
    if (status && !(status >> code))
        run.problem = "unreadable exit status";
    else if (code != 0)
        run.problem = "bench exited with status " + std::to_string(code);
    return run;
}

std::string format(double value)
{
    std::ostringstream text;
    text << std::setprecision(4) << value;
    return text.str();
}

std::string limit_text(const Row& row)
{
    std::string text = row.min ? "at least " + format(*row.min) : "at most " + format(*row.max);
    if (!row.unit.empty())
        text += " " + row.unit;
    if (row.stretch)
        text += " (stretch)";
    return text;
}

std::vector<std::string> split(const std::string& list)
{
    std::vector<std::string> words;
    std::istringstream text(list);
    for (std::string word; std::getline(text, word, ',');)
        if (!word.empty())
            words.push_back(word);
    return words;
}

struct Options {
    std::string mode;
    std::string limits;
    std::vector<std::string> corners;
    std::vector<std::string> benches;
    std::string first;
    std::string first_label;
    std::string second;
    std::string second_label;
    std::string generator;
};

Options read_options(int argc, char** argv)
{
    Options options;
    if (argc < 2)
        throw std::runtime_error("usage: margins wire|corners|results --limits FILE --corners A,B --benches A,B ...");
    options.mode = argv[1];
    for (int i = 2; i + 1 < argc; i += 2) {
        const std::string key = argv[i];
        const std::string value = argv[i + 1];
        if (key == "--limits")
            options.limits = value;
        else if (key == "--corners")
            options.corners = split(value);
        else if (key == "--benches")
            options.benches = split(value);
        else if (key == "--runs")
            options.first = value;
        else if (key == "--runs-label")
            options.first_label = value;
        else if (key == "--wire2")
            options.second = value;
        else if (key == "--wire2-label")
            options.second_label = value;
        else if (key == "--generator")
            options.generator = value;
        else
            throw std::runtime_error("unknown option " + key);
    }
    if (argc % 2 != 0)
        throw std::runtime_error("an option has no value");
    if (options.limits.empty() || options.corners.empty() || options.benches.empty() || options.first.empty())
        throw std::runtime_error("--limits, --corners, --benches and --runs are needed");
    if (options.mode == "wire" && options.second.empty())
        throw std::runtime_error("the wire table needs --wire2");
    if (options.mode != "wire" && options.mode != "corners" && options.mode != "results")
        throw std::runtime_error("unknown table " + options.mode);
    return options;
}

bool is_wire2(const Row& row)
{
    return row.name.size() > 6 && row.name.compare(row.name.size() - 6, 6, "_wire2") == 0;
}

bool wanted(const Options& options, const Row& row)
{
    return std::find(options.benches.begin(), options.benches.end(), row.bench) != options.benches.end();
}

// the benches that print their wire = 2 figures in the same run name them in the `_wire2`
// rows, so a row whose figure has such a twin takes its wire = 2 figure from the wire = 1 run
std::map<std::string, std::string> wire2_twins(const std::vector<Row>& rows)
{
    std::map<std::string, std::string> twins;
    for (const Row& twin : rows) {
        if (!is_wire2(twin))
            continue;
        const std::string base = twin.name.substr(0, twin.name.size() - 6);
        for (const Row& row : rows)
            if (row.name == base && row.bench == twin.bench)
                twins[row.bench + "." + row.figure] = twin.figure;
    }
    return twins;
}

// every row at wire = 1 and at wire = 2, worst corner first by the margin left at wire = 2
int wire_table(const Options& options, const std::vector<Row>& rows)
{
    int failures = 0;
    const auto twins = wire2_twins(rows);
    std::map<std::string, Run> first;
    std::map<std::string, Run> second;
    for (const auto& bench : options.benches)
        for (const auto& corner : options.corners) {
            first[bench + "/" + corner] = read_run(options.first, bench, corner);
            second[bench + "/" + corner] = read_run(options.second, bench, corner);
        }

    std::cout << "| row | limit | corner | wire = 1 | wire = 2 | change | margin at wire = 2 |\n";
    std::cout << "|---|---|---|---|---|---|---|\n";
    for (const Row& row : rows) {
        if (!wanted(options, row) || is_wire2(row))
            continue;
        struct Line {
            std::string corner;
            std::optional<double> one;
            std::optional<double> two;
            std::string problem;
        };
        std::vector<Line> lines;
        for (const auto& corner : options.corners) {
            if (!row.judged_at(corner))
                continue;
            Line line{corner, {}, {}, {}};
            const auto twin = twins.find(row.bench + "." + row.figure);
            const bool same_run = twin != twins.end();
            struct Source {
                std::map<std::string, Run>* runs;
                std::string figure;
                std::optional<double>* slot;
            };
            const Source sources[] = {{&first, row.figure, &line.one},
                                      {same_run ? &first : &second, same_run ? twin->second : row.figure, &line.two}};
            for (const Source& source : sources) {
                const Run& run = source.runs->at(row.bench + "/" + corner);
                const auto found = run.figures.find(source.figure);
                if (found != run.figures.end())
                    *source.slot = found->second;
                if (!run.problem.empty()) {
                    if (line.problem.find(run.problem) == std::string::npos)
                        line.problem += (line.problem.empty() ? "" : "; ") + run.problem;
                } else if (found == run.figures.end())
                    line.problem += (line.problem.empty() ? "" : "; ") + std::string("no figure ") + source.figure;
            }
            lines.push_back(line);
        }
        std::stable_sort(lines.begin(), lines.end(), [&](const Line& a, const Line& b) {
            if (!a.two || !b.two)
                return !a.two && b.two;
            return row.margin(*a.two) < row.margin(*b.two);
        });
        for (const Line& line : lines) {
            std::cout << "| " << row.name << " | " << limit_text(row) << " | " << line.corner << " | "
                      << (line.one ? format(*line.one) : "no value") << " | "
                      << (line.two ? format(*line.two) : "no value") << " | ";
            if (line.one && line.two)
                std::cout << format(*line.two - *line.one);
            std::cout << " | ";
            if (line.two)
                std::cout << format(row.margin(*line.two)) << (row.met(*line.two) ? "" : " (missed)");
            if (!line.problem.empty())
                std::cout << " " << line.problem;
            std::cout << " |\n";
            if (!line.two || !line.one || !line.problem.empty())
                ++failures;
            else if (!row.stretch && (!row.met(*line.one) || !row.met(*line.two)))
                ++failures;
        }
    }
    return failures;
}

// every row of the benches run at each crossing corner, with its margin
int corner_table(const Options& options, const std::vector<Row>& rows)
{
    int failures = 0;
    std::cout << "| row | limit | " ;
    for (const auto& corner : options.corners)
        std::cout << corner << " | ";
    std::cout << "\n|---|---|";
    for (std::size_t i = 0; i < options.corners.size(); ++i)
        std::cout << "---|";
    std::cout << "\n";
    std::map<std::string, Run> runs;
    for (const auto& bench : options.benches)
        for (const auto& corner : options.corners)
            runs[bench + "/" + corner] = read_run(options.first, bench, corner);
    for (const Row& row : rows) {
        if (!wanted(options, row) || !row.corners.empty() || is_wire2(row))
            continue;
        std::cout << "| " << row.name << " | " << limit_text(row) << " | ";
        for (const auto& corner : options.corners) {
            const Run& run = runs.at(row.bench + "/" + corner);
            const auto found = run.figures.find(row.figure);
            if (found == run.figures.end() || !run.problem.empty()) {
                std::cout << (found == run.figures.end() ? "no value" : format(found->second)) << " ("
                          << (run.problem.empty() ? "no figure " + row.figure : run.problem) << ") | ";
                ++failures;
                continue;
            }
            const double value = found->second;
            std::cout << format(value) << (row.met(value) ? "" : " (missed)") << " | ";
            if (!row.stretch && !row.met(value))
                ++failures;
        }
        std::cout << "\n";
    }
    return failures;
}

// every row at every corner where it is judged, as a reStructuredText list table
int results_table(const Options& options, const std::vector<Row>& rows)
{
    int failures = 0;
    std::map<std::string, Run> runs;
    for (const auto& bench : options.benches)
        for (const auto& corner : options.corners)
            runs[bench + "/" + corner] = read_run(options.first, bench, corner);

    std::cout << ".. list-table::\n   :header-rows: 1\n\n   * - row\n     - limit\n";
    for (const auto& corner : options.corners)
        std::cout << "     - " << corner << "\n";
    for (const Row& row : rows) {
        if (!wanted(options, row))
            continue;
        std::cout << "   * - " << row.name << "\n     - " << limit_text(row) << "\n";
        for (const auto& corner : options.corners) {
            std::cout << "     -";
            if (!row.judged_at(corner)) {
                std::cout << "\n";
                continue;
            }
            const Run& run = runs.at(row.bench + "/" + corner);
            const auto found = run.figures.find(row.figure);
            if (found == run.figures.end() || !run.problem.empty()) {
                std::cout << " " << (found == run.figures.end() ? "no value" : format(found->second)) << " ("
                          << (run.problem.empty() ? "no figure " + row.figure : run.problem) << ")\n";
                ++failures;
                continue;
            }
            const double value = found->second;
            std::cout << " " << format(value) << (row.met(value) ? "" : " (missed)") << "\n";
            if (!row.stretch && !row.met(value))
                ++failures;
        }
    }
    return failures;
}

}

int main(int argc, char** argv)
{
    try {
        const Options options = read_options(argc, argv);
        const auto rows = read_rows(options.limits);
        const std::string generator = options.generator.empty() ? "meas/margins.cpp" : options.generator;
        if (options.mode == "results")
            std::cout << ".. generated by " << generator << "; do not edit\n\n";
        else
            std::cout << "<!-- generated by " << generator << "; do not edit -->\n\n";
        int failures = 0;
        if (options.mode == "results") {
            std::cout << "Runs: " << options.first_label << ".\n\n";
            failures = results_table(options, rows);
        } else if (options.mode == "wire") {
            std::cout << "Wire = 1: " << options.first_label << ".\n\n";
            std::cout << "Wire = 2: " << options.second_label
                      << ". The dco, ilfd and dcc benches run their own wire = 2 decks beside their wire = 1 decks, "
                         "so their rows take the wire = 2 figure from the same run (the figures of the `_wire2` rows).\n\n";
            failures = wire_table(options, rows);
        } else {
            std::cout << "Runs: " << options.first_label << ".\n\n";
            failures = corner_table(options, rows);
        }
        std::cout << "\n" << failures << " of the entries above miss their row or have no value.\n";
        std::cerr << "margins: " << failures << " entries miss or have no value\n";
        return failures == 0 ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "margins: " << error.what() << "\n";
        return 2;
    }
}
