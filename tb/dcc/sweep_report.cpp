#include "sweep_report.hpp"

#include "process.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace sweep {

namespace {

const std::vector<std::string> known_corners = {"ss", "tt", "ff"};

// corners in the order the text names them
const std::vector<std::string> text_order = {"tt", "ss", "ff"};

std::string read_text(const std::string& path)
{
    try {
        return process::read_file(path);
    } catch (const process::Failure& error) {
        throw Failure(error.what());
    }
}

std::string fixed(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.2f", value);
    return text;
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (std::size_t k = 0; k < words.size(); ++k)
        text += (k == 0 ? "" : k + 1 == words.size() ? " and " : ", ") + words[k];
    return text;
}

std::string times(int count)
{
    static const std::vector<std::string> words = {"once", "twice", "three times", "four times"};
    return count <= 4 ? words[count - 1] : std::to_string(count) + " times";
}

std::string count_word(int count)
{
    static const std::vector<std::string> words = {"one", "two", "three", "four"};
    return count <= 4 ? words[count - 1] : std::to_string(count);
}

}

Settings read_settings(const std::string& corners, int seeds)
{
    Settings settings;
    settings.corners.clear();
    std::istringstream list(corners);
    std::string corner;
    while (std::getline(list, corner, ',')) {
        if (std::find(known_corners.begin(), known_corners.end(), corner) == known_corners.end())
            throw Failure("unknown corner \"" + corner + "\" (ss, tt or ff)");
        if (std::find(settings.corners.begin(), settings.corners.end(), corner) != settings.corners.end())
            throw Failure("corner " + corner + " given twice");
        settings.corners.push_back(corner);
    }
    if (settings.corners.empty())
        throw Failure("no corner given");
    if (seeds < batch_seeds || seeds % batch_seeds != 0)
        throw Failure("the seed count must be a multiple of " + std::to_string(batch_seeds) + ", not " +
                      std::to_string(seeds));
    settings.seeds = seeds;
    return settings;
}

std::vector<int> first_seeds(const Settings& settings)
{
    std::vector<int> firsts;
    for (int first = 1; first <= settings.seeds; first += batch_seeds)
        firsts.push_back(first);
    return firsts;
}

std::string batch_name(const std::string& corner, int first_seed)
{
    return corner + "_" + std::to_string(first_seed);
}

Batch read_batch(const std::string& text, const std::string& file)
{
    static const std::regex dco_line(R"(^# wire 1, dco: (.*?), [0-9]+ probes.*$)");
    static const std::regex seed_line(R"(^# wire 1, seed ([0-9]+): codes tried ([0-9]+( [0-9]+)*), )"
                                      R"(final code ([0-9]+), spine duty ([-+0-9.eE]+) %$)");
    static const std::regex nominal_line(R"(^# wire 1, nominal path: (.+)$)");
    static const std::regex figure_line(R"(^duty_min_pct = [-+0-9.eE]+$)");

    Batch batch;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        const std::string unparsed = "unparsed line " + std::to_string(number) + " of " + file + ": " + line;
        std::smatch match;
        if (line.rfind("# wire 1, dco: ", 0) == 0) {
            if (!std::regex_match(line, match, dco_line))
                throw Failure(unparsed);
            batch.dco = match[1];
        } else if (line.rfind("# wire 1, seed ", 0) == 0) {
            if (!std::regex_match(line, match, seed_line))
                throw Failure(unparsed);
            Seed seed;
            seed.seed = std::stoi(match[1]);
            seed.tried = match[2];
            seed.code = match[4];
            std::size_t used = 0;
            const std::string duty = match[5];
            try {
                seed.duty = std::stod(duty, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != duty.size() || !std::isfinite(seed.duty))
                throw Failure(unparsed);
            batch.seeds.push_back(seed);
        } else if (line.rfind("# wire 1, nominal path", 0) == 0) {
            if (!std::regex_match(line, match, nominal_line))
                throw Failure(unparsed);
            batch.nominal = match[1];
        } else if (line.rfind("duty_min_pct", 0) == 0) {
            if (!std::regex_match(line, figure_line))
                throw Failure(unparsed);
            batch.figures = true;
        }
    }
    return batch;
}

Report write_report(const std::string& run_folder, const Settings& settings)
{
    const std::string commit_file = run_folder + "/commit";
    std::string commit = read_text(commit_file);
    while (!commit.empty() && (commit.back() == '\n' || commit.back() == ' '))
        commit.pop_back();
    if (commit.empty())
        throw Failure("no commit in " + commit_file);

    Report report;
    const std::vector<int> firsts = first_seeds(settings);
    std::map<std::string, std::vector<Batch>> batches;
    std::vector<std::string> complete;
    std::vector<std::string> incomplete;
    for (const std::string& corner : settings.corners) {
        bool whole = true;
        for (int first : firsts) {
            const std::string out = run_folder + "/" + batch_name(corner, first) + ".out";
            if (!fs::is_regular_file(out)) {
                report.messages.push_back("dcc-sweep: " + out + " is missing");
                whole = false;
                continue;
            }
            const Batch batch = read_batch(read_text(out), out);
            std::vector<std::string> missing;
            if (batch.seeds.size() != batch_seeds)
                missing.push_back("lists " + std::to_string(batch.seeds.size()) + " of " +
                                  std::to_string(batch_seeds) + " seeds");
            if (!batch.figures)
                missing.push_back("has no figures");
            if (batch.dco.empty())
                missing.push_back("has no DCO line");
            if (batch.nominal.empty())
                missing.push_back("has no nominal path");
            if (!missing.empty()) {
                report.messages.push_back("dcc-sweep: " + out + " " + joined(missing));
                whole = false;
            }
            batches[corner].push_back(batch);
        }
        (whole ? complete : incomplete).push_back(corner);
    }
    report.complete = incomplete.empty();

    std::vector<std::string> named;
    for (const std::string& corner : text_order)
        if (std::find(settings.corners.begin(), settings.corners.end(), corner) != settings.corners.end())
            named.push_back(corner);
    std::vector<std::string> ranges;
    for (int first : firsts)
        ranges.push_back(std::to_string(first) + " to " + std::to_string(first + batch_seeds - 1));

    std::ostringstream md;
    md << "# DCC duty over " << settings.seeds << " mismatch seeds\n\n";
    md << "This file is generated by `make dcc-sweep` (`tb/dcc/mismatch_sweep.cpp`) at commit " << commit
       << ". Do not edit it by hand.\n\n";
    md << "The dcc bench was run at " << joined(named) << " at the corner's own wire scale (wire = 1), "
       << times(static_cast<int>(firsts.size())) << " a corner with seeds " << joined(ranges)
       << ". Every device of the dcc, outbuf, duty_det and strongarm cells carries a threshold offset (delvtrand) "
          "drawn from a normal distribution of 30 mV over the square root of its fin count. Each seed is searched "
          "by the Verilated hcg_dcc, and the duty is measured on the spine at the 50 % crossings after the final "
          "code is set. Every figure is from the schematic. The duty rows of the specification are 47.5 % to "
          "52.5 %.\n\n";

    // summary
    md << "## Summary\n\n";
    md << "| corner | DCO | duty min (%) | duty max (%) | mean (%) | standard deviation (%) | final codes | worst seed "
          "| seeds outside 47.5 to 52.5 % |\n";
    md << "|---|---|---|---|---|---|---|---|---|\n";
    for (const std::string& corner : incomplete)
        md << "| " << corner << " | not run to the end | | | | | | | |\n";
    std::vector<std::string> disagreeing;
    for (const std::string& corner : complete) {
        std::vector<Seed> seeds;
        std::set<std::string> dcos;
        for (const Batch& batch : batches[corner]) {
            seeds.insert(seeds.end(), batch.seeds.begin(), batch.seeds.end());
            dcos.insert(batch.dco);
        }
        if (dcos.size() != 1)
            disagreeing.push_back(corner);
        double sum = 0, square = 0, low = 0, high = 0, worst_error = -1;
        int code_low = 0, code_high = 0;
        std::string worst;
        std::vector<std::string> misses;
        for (std::size_t k = 0; k < seeds.size(); ++k) {
            const Seed& seed = seeds[k];
            const int code = std::stoi(seed.code);
            sum += seed.duty;
            square += seed.duty * seed.duty;
            low = k == 0 ? seed.duty : std::min(low, seed.duty);
            high = k == 0 ? seed.duty : std::max(high, seed.duty);
            code_low = k == 0 ? code : std::min(code_low, code);
            code_high = k == 0 ? code : std::max(code_high, code);
            const double error = std::abs(seed.duty - 50);
            if (error > worst_error) {
                worst_error = error;
                worst = std::to_string(seed.seed) + " (" + fixed(seed.duty) + " %, code " + seed.code + ")";
            }
            if (seed.duty < 47.5 || seed.duty > 52.5)
                misses.push_back(std::to_string(seed.seed));
        }
        const double count = static_cast<double>(seeds.size());
        const double mean = sum / count;
        const double deviation = std::sqrt(std::max(0.0, square / count - mean * mean));
        md << "| " << corner << " | " << batches[corner].front().dco << " | " << fixed(low) << " | " << fixed(high)
           << " | " << fixed(mean) << " | " << fixed(deviation) << " | " << code_low << " to " << code_high << " | "
           << worst << " | ";
        if (misses.empty()) {
            md << "none";
        } else {
            for (std::size_t k = 0; k < misses.size(); ++k)
                md << (k == 0 ? "" : ", ") << misses[k];
        }
        md << " |\n";
    }
    md << "\n";
    if (firsts.size() == 1)
        md << "The DCO code is the one the bench found nearest 8.0 GHz.\n";
    else if (disagreeing.empty())
        md << "The DCO code is the one each batch found nearest 8.0 GHz, and the " << count_word(firsts.size())
           << " batches of a corner found the same code.\n";
    else
        md << "The DCO code is the one each batch found nearest 8.0 GHz. At " << joined(disagreeing)
           << " the batches did not find the same code.\n";
    for (const std::string& corner : disagreeing)
        report.messages.push_back("dcc-sweep: the batches at " + corner + " found different DCO codes");
    if (incomplete.size() == 1)
        md << "\nThe sweep did not run to the end at " << incomplete.front()
           << ", so this file has no figures for that corner.\n";
    else if (!incomplete.empty())
        md << "\nThe sweep did not run to the end at " << joined(incomplete)
           << ", so this file has no figures for those corners.\n";

    // seeds of each corner
    for (const std::string& corner : complete) {
        md << "\n## " << corner << "\n\n";
        md << "Nominal path: " << batches[corner].front().nominal << ".\n\n";
        md << "| seed | codes tried | final code | spine duty (%) |\n";
        md << "|---|---|---|---|\n";
        std::vector<Seed> seeds;
        for (const Batch& batch : batches[corner])
            seeds.insert(seeds.end(), batch.seeds.begin(), batch.seeds.end());
        std::stable_sort(seeds.begin(), seeds.end(), [](const Seed& a, const Seed& b) { return a.seed < b.seed; });
        for (const Seed& seed : seeds)
            md << "| " << seed.seed << " | " << seed.tried << " | " << seed.code << " | " << fixed(seed.duty) << " |\n";
    }
    report.markdown = md.str();
    return report;
}

}
