#include "bench.hpp"
#include "code_search.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <functional>
#include <future>
#include <iostream>
#include <map>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <sys/resource.h>

namespace {

using namespace bench;

constexpr double target_frequency = 8.0e9;
constexpr int samples = 8;
constexpr int code_count = 32;

// threshold offset of one fin, divided by the square root of the fin count
constexpr double sigma_one_fin = 30e-3;
const std::vector<std::string> mismatch_cells = {"dcc", "outbuf", "duty_det", "strongarm"};

// search deck timing, from tb/dcc/search.sp: the first comparator clock is at 2.5 ns and
// the tenth decision is read on the falling edge at 40.5 ns, when the final code is set
constexpr double first_decision = 2.5e-9;
constexpr double reference_period = 4e-9;
constexpr int decisions = 10;
constexpr double final_from = 41.0e-9;
constexpr double search_stop = 42.5e-9;

// the sweep holds each code for 1.3 ns, measures its last 0.75 ns and ends with the deck.
// its code edges sit 0.63 ps early, off the grid of a 1 ps rerun: that rerun at ff stopped
// on a step too small where an edge fell on one of its points
constexpr double sweep_hold = 1.3e-9;
constexpr double sweep_start = search_stop - code_count * sweep_hold - 0.63e-12;
constexpr double sweep_measured = 0.75e-9;

constexpr double probe_stop = 1.5e-9;
constexpr double probe_from = 0.6e-9;
constexpr double probe_step = 2e-12;

// at 2.5 and 3 ps the detector's reading at ff strayed further from a 1 ps run than at 2 ps
constexpr double search_step = 2e-12;

std::string fill(std::string text, const std::map<std::string, std::string>& values)
{
    for (const auto& [key, value] : values) {
        const std::string mark = "@" + key + "@";
        for (std::size_t at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size()))
            text.replace(at, mark.size(), value);
    }
    const std::size_t left = text.find('@');
    if (left != std::string::npos)
        throw Failure("template field left unfilled near: " + text.substr(left, 40));
    return text;
}

std::string template_text(const Corner& corner, const std::string& name)
{
    return read_file(corner.root + "/tb/dcc/" + name);
}

// mismatch

// one subcircuit of the netlist signoff built, from its .subckt line to its .ends
std::vector<std::string> cell_lines(const std::string& netlist, const std::string& cell)
{
    std::istringstream input(netlist);
    std::vector<std::string> lines;
    std::string line;
    bool inside = false;
    const std::regex opening("^\\s*\\.subckt\\s+" + cell + "(\\s|$)", std::regex::icase);
    const std::regex closing("^\\s*\\.ends", std::regex::icase);
    while (std::getline(input, line)) {
        if (!inside && std::regex_search(line, opening))
            inside = true;
        if (inside) {
            lines.push_back(line);
            if (std::regex_search(line, closing))
                return lines;
        }
    }
    throw Failure("cell " + cell + " is not in the netlist");
}

// a standard normal draw from the generator's own output, so the samples do not
// depend on the library's distribution code
double normal(std::mt19937& generator)
{
    const double u1 = (static_cast<double>(generator()) + 0.5) / 4294967296.0;
    const double u2 = (static_cast<double>(generator()) + 0.5) / 4294967296.0;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * std::acos(-1.0) * u2);
}

// the cell renamed for one sample, with a threshold offset on every device
std::string mismatched_cell(const std::vector<std::string>& lines, const std::string& cell, int sample,
                            std::mt19937& generator, int& devices)
{
    const std::regex opening("^(\\s*\\.subckt\\s+)" + cell + "(\\s|$)", std::regex::icase);
    const std::regex fins("\\bnfin\\s*=\\s*([0-9]+)(\\s|$)", std::regex::icase);
    std::string text;
    for (const std::string& line : lines) {
        std::string out = std::regex_replace(line, opening, "$1" + cell + "_" + std::to_string(sample) + "$2");
        if (!line.empty() && (line[0] == 'N' || line[0] == 'n')) {
            std::smatch match;
            if (!std::regex_search(line, match, fins))
                throw Failure("device without a plain fin count in " + cell + ": " + line);
            const double sigma = sigma_one_fin / std::sqrt(std::stod(match[1].str()));
            const std::string offset = " delvtrand=" + number(sigma * normal(generator));
            const std::size_t comment = out.find('$');
            if (comment == std::string::npos)
                out += offset;
            else
                out.insert(comment, offset.substr(1) + " ");
            ++devices;
        }
        text += out + "\n";
    }
    return text;
}

std::string write_mismatch(const Corner& corner, int first_seed)
{
    const std::string netlist = read_netlist(corner);
    std::string text = "* the output path cells once for each mismatch sample (written by the dcc bench)\n";
    int devices = 0;
    for (int sample = 1; sample <= samples; ++sample) {
        std::mt19937 generator(static_cast<std::uint32_t>(first_seed + sample - 1));
        for (const std::string& cell : mismatch_cells)
            text += mismatched_cell(cell_lines(netlist, cell), cell, sample, generator, devices);
    }
    const std::string path = corner.dir + "/mismatch.sp";
    write_file(path, text);
    std::cout << "# mismatch: " << devices / samples << " devices a sample, samples seeded " << first_seed << " to "
              << first_seed + samples - 1 << "\n";
    return path;
}

// dco code nearest 8 GHz

struct DcoCode {
    int band = 0;
    int fine = 0;
    double frequency = 0;
};

class DcoProbe {
public:
    explicit DcoProbe(const Corner& corner) : corner_(corner) {}

    double frequency(int band, int fine)
    {
        const auto known = measured_.find({band, fine});
        if (known != measured_.end())
            return known->second;
        const std::string stem = "dco_b" + std::to_string(band) + "_f" + std::to_string(fine);
        const std::string deck = fill(template_text(corner_, "dco_probe.sp"),
                                      {{"HEADER", corner_.header},
                                       {"NETLIST", corner_.netlist},
                                       {"DCO_CODE", code_sources("band", 5, band, corner_.vdd) +
                                                        code_sources("fine", 8, fine, corner_.vdd)},
                                       {"STOP", number(probe_stop)},
                                       {"DATA", stem + ".txt"}});
        simulate(corner_, stem, deck, probe_step);
        const meas::Waveform wave = waveform(corner_, stem + ".txt", probe_stop);
        const auto edges = meas::in_window(rising(wave, 0, corner_.vdd / 2), {probe_from, probe_stop});
        const double value = meas::measure_frequency(edges).frequency;
        measured_[{band, fine}] = value;
        return value;
    }

    int probes() const { return static_cast<int>(measured_.size()); }

private:
    const Corner& corner_;
    std::map<std::pair<int, int>, double> measured_;
};

// the band at fine 0, then the fine code, then the nearer of it and the next fine code
DcoCode find_dco_code(DcoProbe& probe)
{
    const int band =
        dcc::largest_at_or_below(0, 31, target_frequency, [&](int code) { return probe.frequency(code, 0); });
    const int fine =
        dcc::largest_at_or_below(0, 255, target_frequency, [&](int code) { return probe.frequency(band, code); });
    DcoCode code{band, fine, probe.frequency(band, fine)};
    if (fine < 255) {
        const double above = probe.frequency(band, fine + 1);
        if (std::fabs(above - target_frequency) < std::fabs(code.frequency - target_frequency))
            code = {band, fine + 1, above};
    }
    if (std::fabs(code.frequency / target_frequency - 1) > 0.01)
        throw Miss("the DCO comes no nearer to 8 GHz than " + number(code.frequency / 1e9) + " GHz");
    return code;
}

// logic

struct Logic {
    std::string library;
    std::vector<std::string> outputs;
};

// vlnggen may reorder the ports, so the output order is read from the header it wrote
Logic build_logic(const Corner& corner)
{
    const std::string dir = corner.dir + "/logic";
    std::string command = "rm -rf '" + dir + "' && mkdir -p '" + dir + "/src'";
    command += " && cp '" + corner.root + "/tb/dcc/dcc_cosim.sv' '" + dir + "/src/dcc_cosim.v'";
    command += " && cp '" + corner.root + "/rtl/hcg_dcc.sv' '" + dir + "/src/hcg_dcc.v'";
    command += " && cd '" + dir + "' && ngspice -- vlnggen --build-jobs 1 --top-module dcc_cosim";
    command += " src/dcc_cosim.v src/hcg_dcc.v > vlnggen.log 2>&1";
    run(command);
    Logic logic{dir + "/dcc_cosim.so", {}};
    if (!std::ifstream(logic.library))
        throw Failure("vlnggen did not build the search logic, see logic/vlnggen.log");

    const char* bits[] = {"code0", "code1", "code2", "code3", "code4", "cmp_clk", "det_rst", "det_chop", "done"};
    const std::regex port("VL_DATA\\(\\w+,dout([0-9]+),8,0\\)");
    std::istringstream header(read_file(dir + "/dcc_cosim_obj_dir/outputs.h"));
    std::string line;
    while (std::getline(header, line)) {
        std::smatch match;
        if (!std::regex_search(line, match, port))
            continue;
        for (int bit = 8; bit >= 0; --bit)
            logic.outputs.push_back(std::string("d_") + bits[bit] + "_" + match[1].str());
    }
    if (logic.outputs.size() != 9u * samples)
        throw Failure("the search logic's outputs.h does not list dout1 to dout" + std::to_string(samples));
    return logic;
}

// search deck

std::string sample_name(int sample)
{
    return std::to_string(sample);
}

std::string sweep_code(double vdd)
{
    std::string text;
    for (int bit = 0; bit < 5; ++bit) {
        const std::string net = "sweep" + std::to_string(bit);
        text += "V" + net + " " + net + "_s 0 pwl(0 0";
        int level = 0;
        for (int code = 0; code < code_count; ++code) {
            const int next = (code >> bit) & 1;
            if (next != level) {
                const double at = sweep_start + code * sweep_hold;
                text += "\n+ " + number(at) + " " + number(level * vdd) + " " + number(at + 20e-12) + " " +
                        number(next * vdd);
                level = next;
            }
        }
        text += ")\nR" + net + " " + net + "_s " + net + " 1k\nCw_" + net + " " + net + " 0 {1f*wire}\n";
    }
    return text;
}

std::string search_deck(const Corner& corner, const DcoCode& code, const Logic& logic, const std::string& mismatch)
{
    const std::string path = template_text(corner, "path.sp");
    std::string paths, compared, outputs;
    for (int sample = 1; sample <= samples; ++sample)
        paths += fill(path, {{"K", sample_name(sample)}}) + "\n";
    for (int sample = samples; sample >= 1; --sample)
        compared += " d_cmp" + sample_name(sample);
    for (const std::string& output : logic.outputs)
        outputs += " " + output;

    std::string saved = "v(dco_out) v(spine_sweep)";
    for (int sample = 1; sample <= samples; ++sample) {
        const std::string k = sample_name(sample);
        saved += " v(spine" + k + ") v(done_s" + k + ")";
        for (int bit = 0; bit < 5; ++bit)
            saved += " v(code" + std::to_string(bit) + "_" + k + ")";
    }

    return fill(template_text(corner, "search.sp"),
                {{"HEADER", corner.header},
                 {"NETLIST", corner.netlist},
                 {"MISMATCH", mismatch},
                 {"DCO_CODE", code_sources("band", 5, code.band, corner.vdd) +
                                  code_sources("fine", 8, code.fine, corner.vdd)},
                 {"LOW", number(0.45 * corner.vdd)},
                 {"HIGH", number(0.55 * corner.vdd)},
                 {"VDD", number(corner.vdd)},
                 {"D_CMP_MSB", compared.substr(1)},
                 {"D_OUT", outputs.substr(1)},
                 {"LIBRARY", logic.library},
                 {"PATHS", paths},
                 {"SWEEP_CODE", sweep_code(corner.vdd)},
                 {"SAVED", saved},
                 {"STOP", number(search_stop)},
                 {"DATA", "search.txt"}});
}

// measurements

double duty_percent(const meas::Waveform& wave, int signal, double vdd, meas::Window window)
{
    const auto& time = wave.time;
    const auto& value = wave.signals.at(signal);
    const auto up = meas::edge_times(time, value, vdd / 2, meas::Edge::rising);
    const auto down = meas::edge_times(time, value, vdd / 2, meas::Edge::falling);
    return 100 * meas::measure_duty(up, down, window).duty;
}

double value_at(const meas::Waveform& wave, int signal, double at)
{
    const auto& time = wave.time;
    const auto& value = wave.signals.at(signal);
    const auto after = std::lower_bound(time.begin(), time.end(), at);
    if (after == time.begin() || after == time.end())
        throw Failure("no sample at " + number(at) + " s");
    const std::size_t k = after - time.begin();
    const double share = (at - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

int code_at(const meas::Waveform& wave, int first_bit, double at, double vdd)
{
    int code = 0;
    for (int bit = 0; bit < 5; ++bit)
        if (value_at(wave, first_bit + bit, at) > vdd / 2)
            code |= 1 << bit;
    return code;
}

// cpu seconds of every child process that has ended
double child_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

struct ScaleResult {
    std::string log;
    std::vector<double> duties;
    std::vector<double> sweep;
};

// the dco code, the search deck and its measurements at one wire scale
ScaleResult run_scale(const Corner& corner, const Logic& logic, const std::string& mismatch, int first_seed)
{
    ScaleResult result;
    std::ostringstream log;
    const std::string scale = "wire " + number(corner.wire);
    const auto started = std::chrono::steady_clock::now();

    DcoProbe probe(corner);
    const DcoCode code = find_dco_code(probe);
    log << "# " << scale << ", dco: band " << code.band << ", fine " << code.fine << ", " << code.frequency / 1e9
        << " GHz, " << probe.probes() << " probes in " << seconds_since(started) << " s\n";

    const auto searched = std::chrono::steady_clock::now();
    simulate(corner, "search", search_deck(corner, code, logic, mismatch), search_step);
    log << "# " << scale << ", search deck: " << seconds_since(searched) << " s\n";
    const meas::Waveform wave = waveform(corner, "search.txt", search_stop);
    const double vdd = corner.vdd;

    // columns: dco_out, spine_sweep, then spine, done and five code bits a sample
    for (int sample = 1; sample <= samples; ++sample) {
        const int spine = 2 + (sample - 1) * 7;
        if (value_at(wave, spine + 1, search_stop - 1e-12) < vdd / 2)
            throw Failure(scale + ", seed " + std::to_string(first_seed + sample - 1) + ": the search did not finish");
        std::string trace;
        for (int k = 0; k < decisions; ++k)
            trace += " " + std::to_string(code_at(wave, spine + 2, first_decision + k * reference_period - 0.1e-9, vdd));
        const int final_code = code_at(wave, spine + 2, search_stop - 1e-12, vdd);
        const double duty = duty_percent(wave, spine, vdd, {final_from, search_stop});
        log << "# " << scale << ", seed " << first_seed + sample - 1 << ": codes tried" << trace << ", final code " << final_code
            << ", spine duty " << duty << " %\n";
        result.duties.push_back(duty);
    }

    for (int c = 0; c < code_count; ++c) {
        const double end = sweep_start + (c + 1) * sweep_hold;
        result.sweep.push_back(duty_percent(wave, 1, vdd, {end - sweep_measured, end}));
    }
    double step_min = 100;
    for (int c = 1; c < code_count; ++c)
        step_min = std::min(step_min, result.sweep[c] - result.sweep[c - 1]);
    log << "# " << scale << ", nominal path: duty " << result.sweep[0] << " % at code 0, " << result.sweep[16]
        << " % at code 16, " << result.sweep[31] << " % at code 31, smallest step " << step_min << " %\n";
    result.log = log.str();
    return result;
}

void print_scale(const ScaleResult& result, const std::string& suffix)
{
    double step_max = 0;
    for (int c = 1; c < code_count; ++c)
        step_max = std::max(step_max, result.sweep[c] - result.sweep[c - 1]);
    print("duty_min" + suffix + "_pct", meas::smallest(result.duties));
    print("duty_max" + suffix + "_pct", meas::largest(result.duties));
    print("dcc_step" + suffix + "_pct", step_max);
    print("dcc_range_low" + suffix + "_pct", result.sweep[16] - result.sweep[0]);
    print("dcc_range_high" + suffix + "_pct", result.sweep[31] - result.sweep[16]);
}

struct Options {
    int first_seed = 1;
    bool wire2 = true;
};

// --first-seed N draws the samples from seeds N to N + 7, and --no-wire2 leaves out the
// run at doubled wire loads; the mismatch sweep uses both, the signoff bench neither
Options read_options(int argc, char** argv)
{
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word == "--first-seed" && k + 1 < argc)
            options.first_seed = std::stoi(argv[++k]);
        else if (word == "--no-wire2")
            options.wire2 = false;
        else
            throw Failure("unknown argument " + word + " (--first-seed N, --no-wire2)");
    }
    if (options.first_seed < 1)
        throw Failure("--first-seed must be at least 1");
    return options;
}

}

int main(int argc, char** argv)
{
    const bench::CpuReport cpu;
    const auto started = std::chrono::steady_clock::now();
    try {
        const Options options = read_options(argc, argv);
        const Corner corner = read_corner();
        write_spiceinit(corner);

        const Logic logic = build_logic(corner);
        std::cout << "# logic build: " << seconds_since(started) << " s\n";
        const std::string mismatch = write_mismatch(corner, options.first_seed);

        // the doubled wire loads run beside the corner's own scale, with the same samples
        std::future<ScaleResult> doubled;
        if (options.wire2) {
            const Corner wire2 = with_wire(corner, 2.0);
            doubled = std::async(std::launch::async, run_scale, wire2, std::cref(logic), std::cref(mismatch),
                                 options.first_seed);
        }
        std::exception_ptr own_error;
        ScaleResult own;
        try {
            own = run_scale(corner, logic, mismatch, options.first_seed);
        } catch (...) {
            own_error = std::current_exception();
        }
        ScaleResult second;
        if (options.wire2)
            second = doubled.get();
        if (own_error)
            std::rethrow_exception(own_error);

        std::cout << own.log << second.log;
        print_scale(own, "");
        if (options.wire2)
            print_scale(second, "_wire2");
    } catch (const std::exception& error) {
        std::cerr << "dcc bench: " << error.what() << "\n";
        return 1;
    }
    std::cout << "# bench time " << seconds_since(started) << " s, cpu of the child processes " << child_seconds()
              << " s\n";
    return 0;
}
