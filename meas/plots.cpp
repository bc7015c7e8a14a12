#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    fs::path runs;
    fs::path data;
    fs::path images;
    std::vector<std::string> dco_corners{"tt", "ss", "ff"};
    std::vector<std::string> noise_corners{"tt", "ss", "ff"};
    std::vector<std::string> cold_start_corners{"tt"};
    std::vector<std::string> loop_corners{"tt"};
};

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::istringstream input(text);
    for (std::string item; std::getline(input, item, ',');)
        if (!item.empty())
            items.push_back(item);
    return items;
}

std::vector<std::string> read_lines(const fs::path& path)
{
    std::ifstream input(path);
    if (!input)
        throw Failure("missing input file " + path.string());
    std::vector<std::string> lines;
    for (std::string line; std::getline(input, line);)
        lines.push_back(line);
    return lines;
}

std::string number(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

// a bench's standard output: name = number lines, and the status that make bench-job leaves
struct BenchLog {
    fs::path path;
    std::vector<std::string> lines;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const
    {
        const auto found = figures.find(name);
        if (found == figures.end())
            throw Failure(path.string() + " has no figure " + name);
        return found->second;
    }
};

BenchLog read_bench(const fs::path& runs, const std::string& bench, const std::string& corner)
{
    const fs::path folder = runs / bench / corner;
    BenchLog log;
    log.path = folder / "command.log";
    log.lines = read_lines(log.path);
    const fs::path status = folder / "status";
    if (fs::exists(status)) {
        const auto text = read_lines(status);
        if (text.empty() || text.front() != "0")
            throw Failure(bench + " bench at " + corner + " exited with an error (" + status.string() + ")");
    }
    static const std::regex figure(R"(^([a-z_0-9]+) = (\S+)$)");
    for (const auto& line : log.lines) {
        std::smatch match;
        if (std::regex_match(line, match, figure))
            log.figures[match[1]] = std::stod(match[2]);
    }
    return log;
}

// every figure the plots quote comes from this bench's own lines, so a run cut short fails here
void require_figures(const BenchLog& log, const std::vector<std::string>& names)
{
    for (const auto& name : names)
        log.figure(name);
}

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream output(path);
    output << text;
    if (!output)
        throw Failure("cannot write " + path.string());
}

std::string preamble(const fs::path& image,
                     const std::string& terminal = "pngcairo size 800,500 font \"DejaVu Sans,10\" noenhanced")
{
    return "set terminal " + terminal + "\n"
           "set output \"" + image.string() + "\"\n"
           "set border 3\nset tics nomirror\nset grid lc rgb \"#e0e0e0\"\nset key noautotitle\n";
}

// a failed gnuplot leaves no image behind
void draw(const fs::path& script, const fs::path& image)
{
    fs::remove(image);
    const std::string command = "gnuplot \"" + script.string() + "\"";
    if (std::system(command.c_str()) != 0 || !fs::exists(image) || fs::file_size(image) == 0) {
        fs::remove(image);
        throw Failure("gnuplot did not draw " + image.string() + " from " + script.string());
    }
    std::cout << "plots: " << image.string() << "\n";
}

// dco tuning

struct TuningPoint {
    int band = 0;
    int fine = 0;
    double ghz = 0.0;
};

struct Tuning {
    std::string corner;
    std::vector<TuningPoint> table;
    std::vector<TuningPoint> fine;
    int band = 0;
    double f_min = 0.0;
    double f_max = 0.0;
};

// the band table comes before f_min_ghz and the fine codes of the 8.0 GHz band before
// band_8ghz; the wire = 2 table has lines of its own form
Tuning read_tuning(const fs::path& runs, const std::string& corner)
{
    const BenchLog log = read_bench(runs, "dco", corner);
    require_figures(log, {"f_min_ghz", "f_max_ghz", "band_8ghz", "fine_seconds"});
    static const std::regex point(R"(^# band (\d+) fine (\d+): (\S+) GHz$)");
    Tuning tuning;
    tuning.corner = corner;
    tuning.band = static_cast<int>(log.figure("band_8ghz"));
    tuning.f_min = log.figure("f_min_ghz");
    tuning.f_max = log.figure("f_max_ghz");
    int part = 0;
    for (const auto& line : log.lines) {
        if (line.rfind("f_min_ghz = ", 0) == 0)
            part = 1;
        if (line.rfind("band_8ghz = ", 0) == 0)
            part = 2;
        std::smatch match;
        if (part == 2 || !std::regex_match(line, match, point))
            continue;
        const TuningPoint p{std::stoi(match[1]), std::stoi(match[2]), std::stod(match[3])};
        (part == 0 ? tuning.table : tuning.fine).push_back(p);
    }

    if (tuning.table.size() != 64)
        throw Failure(log.path.string() + ": the band table has " + std::to_string(tuning.table.size()) +
                      " points, not every band at fine 0 and 255");
    for (int band = 0; band < 32; ++band) {
        const auto& low = tuning.table[2 * band];
        const auto& high = tuning.table[2 * band + 1];
        if (low.band != band || high.band != band || low.fine != 0 || high.fine != 255)
            throw Failure(log.path.string() + ": band " + std::to_string(band) + " is not at fine 0 and 255 in order");
    }
    if (tuning.fine.size() < 2)
        throw Failure(log.path.string() + ": no fine codes measured at band " + std::to_string(tuning.band));
    for (const auto& p : tuning.fine)
        if (p.band != tuning.band)
            throw Failure(log.path.string() + ": a fine code measured at band " + std::to_string(p.band) +
                          ", not at band_8ghz " + std::to_string(tuning.band));
    std::sort(tuning.fine.begin(), tuning.fine.end(), [](const auto& a, const auto& b) { return a.fine < b.fine; });
    return tuning;
}

void plot_tuning(const Tuning& tuning, const Options& options)
{
    const std::string stem = "dco-tuning-" + tuning.corner;
    const fs::path table = options.data / (stem + "-bands.dat");
    const fs::path fine = options.data / (stem + "-fine.dat");
    const fs::path script = options.data / (stem + ".gp");
    const fs::path image = options.images / (stem + ".png");

    std::ostringstream text;
    text << "# band fine frequency_ghz, one block a band, from " << tuning.corner << "\n";
    for (std::size_t k = 0; k < tuning.table.size(); k += 2)
        text << tuning.table[k].band << " 0 " << tuning.table[k].ghz << "\n"
             << tuning.table[k + 1].band << " 255 " << tuning.table[k + 1].ghz << "\n\n";
    write_file(table, text.str());
    text.str("");
    text << "# band fine frequency_ghz at band " << tuning.band << "\n";
    for (const auto& p : tuning.fine)
        text << p.band << " " << p.fine << " " << p.ghz << "\n";
    write_file(fine, text.str());

    std::ostringstream gp;
    gp << preamble(image);
    gp << "set title \"DCO tuning at " << tuning.corner << ", every band at fine 0 and 255 (schematic, dco bench)\"\n";
    gp << "set xlabel \"fine code\"\nset ylabel \"DCO frequency (GHz)\"\n";
    gp << "set xrange [0:255]\nset xtics 32\nset rmargin 10\n";
    gp << "set key below horizontal Left reverse maxrows 1 samplen 2 width -2\n";
    std::vector<int> labelled{0, 8, 16, 31};
    if (std::find(labelled.begin(), labelled.end(), tuning.band) == labelled.end())
        labelled.push_back(tuning.band);
    for (int band : labelled)
        gp << "set label \"band " << band << "\" at 258," << tuning.table[2 * band + 1].ghz << " left\n";
    gp << "plot \"" << table.string() << "\" using 2:3 with lines lw 1 lc rgb \"#7f7f7f\" title \"bands 0 to 31\", \\\n"
       << "  \"" << fine.string() << "\" using 2:3 with linespoints pt 7 ps 0.6 lw 2 lc rgb \"#1f77b4\" title \"band "
       << tuning.band << ", fine codes\", \\\n"
       << "  5.0 with lines dt 2 lw 1.5 lc rgb \"#d62728\" title \"5.0 and 8.0 GHz\", \\\n"
       << "  8.0 with lines dt 2 lw 1.5 lc rgb \"#d62728\"\n";
    write_file(script, gp.str());
    draw(script, image);
}

// phase noise by source

struct TimeDomainRun {
    std::string name;
    double jitter_ps = 0.0;
};

struct NoiseSplit {
    std::string corner;
    fs::path file;
    fs::path periodogram;
    fs::path limit_cycle;
    std::vector<std::string> sources;
    std::vector<double> jitter_ps;
    double sum_ps = 0.0;
    double bench_jitter_ps = 0.0;
    std::vector<TimeDomainRun> runs;
    std::string tone;
    std::string undithered_tone;
};

// the time-domain runs that noise.txt must hold, in the order they are quoted
const std::vector<std::string> time_domain_names{"none",         "dco thermal",      "dco flicker",
                                                 "reference",    "edges",            "dtc",
                                                 "every source", "none, undithered", "every source, undithered"};

// two finite columns a row, at least 100 rows
void check_periodogram(const fs::path& file)
{
    int points = 0;
    for (const auto& line : read_lines(file)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream row(line);
        double f, level;
        std::string rest;
        if (!(row >> f >> level) || (row >> rest) || !std::isfinite(f) || !std::isfinite(level))
            throw Failure(file.string() + ": unparsed line " + line);
        ++points;
    }
    if (points < 100)
        throw Failure(file.string() + ": too few rows");
}

// the model rerun on the bench's block records must give the bench's own split, or the plot
// would show another loop than the one the figures came from
NoiseSplit read_noise(const fs::path& runs, const fs::path& data, const std::string& corner)
{
    NoiseSplit split;
    split.corner = corner;
    split.file = data / "model" / corner / "noise.txt";
    const auto lines = read_lines(split.file);
    static const std::regex header(R"(^# jitter (.+): (\S+) ps$)");
    static const std::regex time_domain(R"(^# time-domain (.+): (\S+) ps$)");
    static const std::regex tone(R"(^# largest tone(, undithered)?: ((below )?\S+ dBc at \S+ MHz)$)");
    std::map<std::string, double> time_domain_ps;
    int rows = 0;
    for (const auto& line : lines) {
        std::smatch match;
        if (std::regex_match(line, match, header)) {
            if (match[1] == "sum of squares")
                split.sum_ps = std::stod(match[2]);
            else {
                split.sources.push_back(match[1]);
                split.jitter_ps.push_back(std::stod(match[2]));
            }
            continue;
        }
        if (std::regex_match(line, match, time_domain)) {
            time_domain_ps[match[1]] = std::stod(match[2]);
            continue;
        }
        if (std::regex_match(line, match, tone)) {
            (match[1].matched ? split.undithered_tone : split.tone) = match[2];
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream row(line);
        std::vector<double> values;
        for (std::string word; row >> word;) {
            const double value = std::strtod(word.c_str(), nullptr);
            if (!std::isfinite(value))
                throw Failure(split.file.string() + ": a value that is not finite: " + line);
            values.push_back(value);
        }
        if (values.size() != split.sources.size() + 2)
            throw Failure(split.file.string() + ": a row without one column a source and the sum: " + line);
        ++rows;
    }
    if (split.sources.empty() || rows < 100)
        throw Failure(split.file.string() + ": no sources or too few rows");
    for (const auto& name : time_domain_names) {
        const auto found = time_domain_ps.find(name);
        if (found == time_domain_ps.end())
            throw Failure(split.file.string() + ": no time-domain run " + name);
        split.runs.push_back({name, found->second});
    }
    if (split.tone.empty() || split.undithered_tone.empty())
        throw Failure(split.file.string() + ": no largest tone line for the dithered and the undithered run");

    // the noiseless runs' periodograms, with the dither and without
    split.periodogram = data / "model" / corner / "periodogram.txt";
    split.limit_cycle = data / "model" / corner / "limit_cycle.txt";
    check_periodogram(split.periodogram);
    check_periodogram(split.limit_cycle);

    const BenchLog log = read_bench(runs, "model", corner);
    split.bench_jitter_ps = log.figure("jitter_ps");
    for (std::size_t k = 0; k < split.sources.size(); ++k) {
        const std::string prefix = "#   " + split.sources[k] + ": ";
        const std::string expected = prefix + number(split.jitter_ps[k], 3) + " ps";
        const auto found = std::find_if(log.lines.begin(), log.lines.end(),
                                        [&](const std::string& line) { return line.rfind(prefix, 0) == 0; });
        if (found == log.lines.end())
            throw Failure(log.path.string() + " has no jitter line for " + split.sources[k]);
        if (found->rfind(expected, 0) != 0)
            throw Failure(split.file.string() + " gives " + split.sources[k] + " " + number(split.jitter_ps[k], 3) +
                          " ps, and the model bench printed \"" + *found + "\"");
    }
    return split;
}

std::string source_title(const std::string& source)
{
    static const std::map<std::string, std::string> titles{
        {"dco thermal", "DCO thermal"}, {"dco flicker", "DCO flicker"}, {"fine quantisation", "fine-code quantisation"},
        {"tdc quantisation", "TDC quantisation"}, {"reference", "reference"},
        {"dividers and tdc noise", "dividers and TDC"}, {"edges", "dividers and TDC"}, {"none", "no random source"},
        {"dtc noise", "DTC noise"}, {"dtc", "DTC noise"}, {"none, undithered", "no random source, undithered"},
        {"every source, undithered", "every source, undithered"}};
    const auto found = titles.find(source);
    return found == titles.end() ? source : found->second;
}

void plot_noise(const NoiseSplit& split, const Options& options)
{
    const std::string stem = "phase-noise-" + split.corner;
    const fs::path script = options.data / (stem + ".gp");
    const fs::path image = options.images / (stem + ".png");
    const char* colours[] = {"#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2"};

    // the palette terminal with its own font keeps the jagged periodogram to a small file
    std::ostringstream gp;
    gp << preamble(image, "png size 800,600 medium noenhanced");
    gp << "set title \"Phase noise at 8.0 GHz by source, " << split.corner << " (loop model, N2 = 16)\"\n";
    gp << "set xlabel \"offset frequency (Hz)\"\nset ylabel \"L(f) (dBc/Hz)\"\n";
    gp << "set logscale x\nset format x \"%.0s%c\"\nset xrange [1e4:1.25e8]\n";
    gp << "set yrange [-170:-40]\nset bmargin 9\nset key at screen 0.5, screen 0.01 center bottom horizontal maxcols 2 box\n";

    // the time-domain split as a table in the upper right
    std::ostringstream table;
    table << "time-domain runs, ps rms\\n";
    for (const auto& run : split.runs)
        table << (run.name.rfind("none", 0) == 0 || run.name.rfind("every source", 0) == 0 ? "" : "alone: ")
              << source_title(run.name) << "  " << number(run.jitter_ps, 2) << "\\n";
    table << "largest tone, no random source:\\n" << split.tone << "\\nundithered: " << split.undithered_tone;
    gp << "set label 1 \"" << table.str() << "\" at graph 0.98, graph 0.97 right\n";
    gp << "set label 2 \"jitter in the key from 10 kHz to 125 MHz (linear model)\\nbench's jitter_ps "
       << number(split.bench_jitter_ps, 2) << " ps\" at graph 0.02, graph 0.96 left\n";
    gp << "plot \"" << split.limit_cycle.string()
       << "\" using 1:2 with lines lw 1 lc rgb \"#d8d8d8\" title \"time-domain run, no random source, undithered\", \\\n  ";
    gp << "\"" << split.periodogram.string()
       << "\" using 1:2 with lines lw 1 lc rgb \"#909090\" title \"time-domain run, no random source\", \\\n  ";
    for (std::size_t k = 0; k < split.sources.size(); ++k)
        gp << "\"" << split.file.string() << "\" using 1:" << k + 2 << " with lines lw 1.5 lc rgb \""
           << colours[k % 7] << "\" title \"" << source_title(split.sources[k]) << ", "
           << number(split.jitter_ps[k], 3) << " ps\", \\\n  ";
    gp << "\"" << split.file.string() << "\" using 1:" << split.sources.size() + 2
       << " with lines lw 2.5 lc rgb \"black\" title \"sum, " << number(split.sum_ps, 3) << " ps\"\n";
    write_file(script, gp.str());
    draw(script, image);
}

// model cold start

struct ColdStart {
    std::string corner;
    fs::path file;
    int lock_cycle = 0;
    double lock_us = 0.0;
    double phase_start_us = 0.0;
    double end_us = 0.0;
    int last_state = 0;
};

constexpr int track_state = 7;
constexpr int phase_state = 5;

ColdStart read_cold_start(const fs::path& data, const std::string& corner)
{
    ColdStart start;
    start.corner = corner;
    const fs::path source = data / "model" / corner / "cold_start.txt";
    const auto lines = read_lines(source);
    static const std::regex header(R"(lock held from cycle (\d+) \((\S+) us\))");
    std::smatch match;
    if (lines.empty() || !std::regex_search(lines.front(), match, header))
        throw Failure(source.string() + ": no lock cycle in the first line");
    start.lock_cycle = std::stoi(match[1]);
    start.lock_us = std::stod(match[2]);

    // frequency only while the DCO runs, phase error only while the PI filter runs
    start.file = data / ("lock-model-" + corner + ".dat");
    std::ostringstream text;
    text << "# time_us dco_ghz phase_error_ps state ilfd_code band, from " << source.string() << "\n";
    int rows = 0;
    start.phase_start_us = -1;
    for (const auto& line : lines) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream row(line);
        double time, ghz, error;
        int enabled, state, band, fine, code, locked, held;
        if (!(row >> time >> ghz >> error >> enabled >> state >> band >> fine >> code >> locked >> held))
            throw Failure(source.string() + ": unparsed line " + line);
        const bool running = state >= phase_state && state <= track_state && !held;
        start.last_state = std::max(start.last_state, state);
        if (running && start.phase_start_us < 0)
            start.phase_start_us = time;
        text << time << " " << (enabled ? number(ghz, 6) : "NaN") << " " << (running ? number(error, 3) : "NaN") << " "
             << state << " " << code << " " << band << "\n";
        start.end_us = time;
        ++rows;
    }
    if (rows <= start.lock_cycle || start.phase_start_us < 0)
        throw Failure(source.string() + ": the trace ends before the lock or never reaches the phase states");
    write_file(start.file, text.str());
    return start;
}

void plot_cold_start(const ColdStart& start, const Options& options)
{
    const std::string stem = "lock-model-" + start.corner;
    const fs::path script = options.data / (stem + ".gp");
    const fs::path image = options.images / (stem + ".png");
    const std::string data = "\"" + start.file.string() + "\"";
    const double zoom_start = start.phase_start_us - 0.05;
    const double zoom_stop = std::min(start.end_us, start.lock_us + 0.8);

    std::ostringstream gp;
    gp << preamble(image);
    gp << "set multiplot title \"Cold start at " << start.corner
       << ", 8.0 GHz channel (loop model on the model bench's block records)\"\n";
    gp << "set arrow 1 from " << start.lock_us << ", graph 0 to " << start.lock_us
       << ", graph 1 nohead dt 3 lc rgb \"#2ca02c\"\n";

    // dco frequency over the whole start
    gp << "set lmargin at screen 0.09\nset rmargin at screen 0.57\n";
    gp << "set tmargin at screen 0.90\nset bmargin at screen 0.52\n";
    gp << "set xrange [0:" << start.end_us << "]\nset format x \"\"\nset ylabel \"DCO (GHz)\"\n";
    gp << "set label 1 \"lock\" at " << start.lock_us << ", graph 0.6 right offset -0.5,0 tc rgb \"#2ca02c\"\n";
    gp << "set key bottom right box opaque font \",9\"\n";
    gp << "plot " << data << " using 1:2 with lines lw 1.5 lc rgb \"#1f77b4\" title \"DCO while enabled\", "
       << "8.0 with lines dt 2 lc rgb \"#d62728\" title \"8.0 GHz\"\n";
    gp << "unset label 1\n";

    // sequencer state and ilfd code
    gp << "set tmargin at screen 0.48\nset bmargin at screen 0.11\n";
    gp << "set format x \"%g\"\nset xlabel \"time after reset (us)\"\nset ylabel \"state\"\n";
    const char* states[] = {"RESET", "MEASURE", "START", "FREQ", "SYNC", "PHASE", "CHECK", "TRACK", "FAIL", "PRESET"};
    const int top = std::clamp(start.last_state, track_state, 9);
    gp << "set yrange [-0.5:" << top + 0.5 << "]\nset ytics (";
    for (int state = 0; state <= top; ++state)
        gp << (state ? ", " : "") << "\"" << states[state] << "\" " << state;
    gp << ") font \",8\"\n";
    gp << "set y2range [-1:17]\nset y2tics 0,4,15 nomirror\nset y2label \"ILFD code\"\n";
    gp << "set key top left box opaque font \",9\"\n";
    gp << "plot " << data << " using 1:4 with steps lw 1.5 lc rgb \"black\" title \"state\", " << data
       << " using 1:5 axes x1y2 with steps lw 1.5 lc rgb \"#ff7f0e\" title \"ILFD code\"\n";
    gp << "unset y2tics\nunset y2label\nset ytics auto font \",10\"\nset yrange [*:*]\nunset key\n";

    // phase acquisition
    gp << "set lmargin at screen 0.75\nset rmargin at screen 0.97\n";
    gp << "set tmargin at screen 0.90\nset bmargin at screen 0.11\n";
    gp << "set xrange [" << zoom_start << ":" << zoom_stop << "]\nset xtics 0.2\n";
    gp << "set xlabel \"time after reset (us)\"\nset ylabel \"phase error (ps)\"\n";
    gp << "set label 2 \"lock held from " << number(start.lock_us, 2)
       << " us\" at graph 0.95, graph 0.06 right tc rgb \"#2ca02c\"\n";
    gp << "plot " << data << " using 1:3 with linespoints pt 7 ps 0.3 lw 1 lc rgb \"#1f77b4\"\n";
    gp << "unset multiplot\n";
    write_file(script, gp.str());
    draw(script, image);
}

// transistor loop

struct LoopRuns {
    std::string corner;
    fs::path settle_file;
    fs::path step_file;
    double lock_cycle = 0.0;
    int settle_cycles = 0;
    bool with_model = false;
    double agreement_pct = 0.0;
};

// the phase error of every reference cycle of the settling run, from its waveform as the
// loop bench measures it; the bench prints every eighth cycle, and every one must agree
std::vector<double> settle_errors(const fs::path& folder, const BenchLog& log)
{
    static const std::regex printed_line(R"(^# settle cycle (\d+): phase error (\S+) ps$)");
    std::map<int, double> printed;
    for (const auto& line : log.lines) {
        std::smatch match;
        if (std::regex_match(line, match, printed_line))
            printed[std::stoi(match[1])] = std::stod(match[2]);
    }
    if (printed.size() < 2 || printed.begin()->first != 0)
        throw Failure(log.path.string() + " has no settle cycle lines from cycle 0");

    const fs::path path = folder / "settle.txt";
    if (!fs::exists(path))
        throw Failure("missing input file " + path.string());
    const meas::Waveform wave = meas::read_waveform(path.string(), meas::Layout::pairs);
    if (wave.signals.size() < 2)
        throw Failure(path.string() + ": fewer than two signals (ref_in, div)");
    const double threshold = 0.5 * *std::max_element(wave.signals[0].begin(), wave.signals[0].end());
    const auto reference = meas::edge_times(wave.time, wave.signals[0], threshold, meas::Edge::rising);
    const auto divided = meas::edge_times(wave.time, wave.signals[1], threshold, meas::Edge::rising);
    const auto errors = meas::phase_errors(reference, divided);
    const double setpoint = log.figure("tdc_setpoint_ps");

    for (std::size_t first = 0; first + printed.rbegin()->first < errors.size(); ++first) {
        bool agrees = true;
        for (const auto& [cycle, value] : printed)
            agrees = agrees && std::fabs(errors[first + cycle] * 1e12 - setpoint - value) < 0.05;
        if (!agrees)
            continue;
        std::vector<double> result;
        for (std::size_t k = first; k < errors.size(); ++k)
            result.push_back(errors[k] * 1e12 - setpoint);
        return result;
    }
    throw Failure(path.string() + ": no run of reference edges gives the settle cycles that the bench printed");
}

LoopRuns read_loop(const fs::path& runs, const fs::path& data, const std::string& corner)
{
    const BenchLog log = read_bench(runs, "loop", corner);
    require_figures(log, {"settle_lock_cycle", "tran_error_end_ps", "tdc_setpoint_ps"});
    LoopRuns loop;
    loop.corner = corner;
    loop.lock_cycle = log.figure("settle_lock_cycle");

    const auto settle = settle_errors(runs / "loop" / corner, log);
    loop.settle_cycles = static_cast<int>(settle.size()) - 1;
    loop.settle_file = data / ("lock-loop-" + corner + "-settle.dat");
    std::ostringstream text;
    text << "# reference cycle, phase error (ps), settling run at " << corner << "\n";
    for (std::size_t k = 0; k < settle.size(); ++k)
        text << k << " " << number(settle[k], 4) << "\n";
    write_file(loop.settle_file, text.str());

    // the model's step response beside the transistor run where the bench wrote it
    static const std::regex both(R"(^# step response cycle (\d+): transistors (\S+) ps, model (\S+) ps$)");
    static const std::regex alone(R"(^# transistor cycle (\d+): phase error (\S+) ps$)");
    std::map<int, std::pair<double, double>> step;
    std::map<int, double> transistor;
    for (const auto& line : log.lines) {
        std::smatch match;
        if (std::regex_match(line, match, both))
            step[std::stoi(match[1])] = {std::stod(match[2]), std::stod(match[3])};
        else if (std::regex_match(line, match, alone))
            transistor[std::stoi(match[1])] = std::stod(match[2]);
    }
    if (transistor.size() < 2)
        throw Failure(log.path.string() + " has no transistor cycle lines");
    loop.with_model = step.size() == transistor.size();
    if (loop.with_model)
        loop.agreement_pct = log.figure("step_error_pct");
    loop.step_file = data / ("lock-loop-" + corner + "-step.dat");
    text.str("");
    text << "# reference cycle, transistor run, model (ps) at " << corner << "\n";
    int expected = 0;
    for (const auto& [cycle, value] : transistor) {
        if (cycle != expected++)
            throw Failure(log.path.string() + ": transistor cycle " + std::to_string(cycle) + " out of order");
        text << cycle << " " << value << " " << (loop.with_model ? number(step.at(cycle).second, 4) : "NaN") << "\n";
    }
    write_file(loop.step_file, text.str());
    return loop;
}

void plot_loop(const LoopRuns& loop, const Options& options)
{
    const std::string stem = "lock-loop-" + loop.corner;
    const fs::path script = options.data / (stem + ".gp");
    const fs::path image = options.images / (stem + ".png");

    std::ostringstream gp;
    gp << preamble(image);
    gp << "set multiplot title \"Phase error per reference cycle at " << loop.corner
       << " (transistor loop, loop bench)\"\n";
    gp << "set tmargin at screen 0.86\nset bmargin at screen 0.12\n";
    gp << "set xlabel \"reference cycle\"\nset ylabel \"phase error (ps)\"\n";

    gp << "set lmargin at screen 0.08\nset rmargin at screen 0.56\n";
    gp << "set title \"settling run (behavioural DCO and dividers)\" font \",10\"\n";
    gp << "set xrange [0:" << loop.settle_cycles << "]\n";
    gp << "set arrow 1 from " << loop.lock_cycle << ", graph 0 to " << loop.lock_cycle
       << ", graph 1 nohead dt 3 lc rgb \"#2ca02c\"\n";
    gp << "set label 1 \"lock flag\" at " << loop.lock_cycle << ", graph 0.08 left offset 0.5,0 tc rgb \"#2ca02c\"\n";
    gp << "plot 0 with lines lc rgb \"#b0b0b0\", \"" << loop.settle_file.string()
       << "\" using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb \"#1f77b4\"\n";
    gp << "unset arrow 1\nunset label 1\n";

    gp << "set lmargin at screen 0.65\nset rmargin at screen 0.97\n";
    gp << "set title \"whole transistor deck, 30 ps step\" font \",10\"\n";
    gp << "set key inside left top Left reverse box opaque font \",9\"\nset xrange [*:*]\nset xtics 2\n";
    if (loop.with_model)
        gp << "set label 2 \"model within " << number(loop.agreement_pct, 1)
           << " % of the step\" at graph 0.95, graph 0.06 right font \",9\"\n";
    gp << "plot \"" << loop.step_file.string()
       << "\" using 1:2 with linespoints pt 7 ps 0.6 lw 2 lc rgb \"#1f77b4\" title \"transistors\"";
    if (loop.with_model)
        gp << ", \"" << loop.step_file.string()
           << "\" using 1:3 with linespoints pt 6 ps 0.7 lw 1.5 dt 2 lc rgb \"#d62728\" title \"loop model\"";
    gp << "\nunset multiplot\n";
    write_file(script, gp.str());
    draw(script, image);
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (k + 1 >= argc)
            throw Failure("no value after " + word);
        const std::string value = argv[++k];
        if (word == "--runs")
            options.runs = value;
        else if (word == "--data")
            options.data = value;
        else if (word == "--images")
            options.images = value;
        else if (word == "--dco")
            options.dco_corners = split_list(value);
        else if (word == "--noise")
            options.noise_corners = split_list(value);
        else if (word == "--cold-start")
            options.cold_start_corners = split_list(value);
        else if (word == "--loop")
            options.loop_corners = split_list(value);
        else
            throw Failure("unknown argument " + word);
    }
    if (options.runs.empty() || options.data.empty() || options.images.empty())
        throw Failure("usage: plots --runs FOLDER --data FOLDER --images FOLDER [--dco LIST] [--noise LIST] "
                      "[--cold-start LIST] [--loop LIST]");
    return options;
}

}

int main(int argc, char** argv)
{
    try {
        const Options options = parse(argc, argv);
        if (!fs::is_directory(options.runs))
            throw Failure("no folder of runs " + options.runs.string());
        fs::create_directories(options.data);
        fs::create_directories(options.images);

        // every input is read and checked before the first image is drawn
        std::vector<Tuning> tunings;
        for (const auto& corner : options.dco_corners)
            tunings.push_back(read_tuning(options.runs, corner));
        std::vector<NoiseSplit> splits;
        for (const auto& corner : options.noise_corners)
            splits.push_back(read_noise(options.runs, options.data, corner));
        std::vector<ColdStart> starts;
        for (const auto& corner : options.cold_start_corners)
            starts.push_back(read_cold_start(options.data, corner));
        std::vector<LoopRuns> loops;
        for (const auto& corner : options.loop_corners)
            loops.push_back(read_loop(options.runs, options.data, corner));

        for (const auto& tuning : tunings)
            plot_tuning(tuning, options);
        for (const auto& split : splits)
            plot_noise(split, options);
        for (const auto& start : starts)
            plot_cold_start(start, options);
        for (const auto& loop : loops)
            plot_loop(loop, options);
    } catch (const std::exception& error) {
        std::cerr << "plots: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
