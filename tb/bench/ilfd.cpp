#include "ilfd.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

namespace ilfd {

using bench::Corner;
using bench::Failure;
using bench::number;

namespace {

constexpr double edge_time = 10e-12;
constexpr double source_resistance = 100.0;
constexpr int divider_n2 = 16;
constexpr double maximum_step = 2e-12;

// a step counts as locked when the phase of out against inj moves less than this
constexpr double phase_tolerance = 0.03;

// lock-range search, in ratios of the input to twice the free-running frequency; the
// highest input is above the dco's top band at every corner
constexpr double first_probe = 0.28;
constexpr double probe_stride = 0.05;
constexpr int search_rounds = 3;
constexpr int open_rounds = 3;
constexpr double highest_input = 16e9;

struct Device {
    std::string line;
    std::vector<std::string> tokens;
};

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;)
        tokens.push_back(token);
    return tokens;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// the lines of one subcircuit, continuation lines joined and comments dropped
std::vector<std::string> subckt_lines(const std::string& netlist, const std::string& name, std::string& header)
{
    std::istringstream stream(netlist);
    std::vector<std::string> joined;
    for (std::string line; std::getline(stream, line);) {
        const auto comment = line.find('$');
        if (comment != std::string::npos)
            line.erase(comment);
        if (!line.empty() && line[0] == '+' && !joined.empty())
            joined.back() += " " + line.substr(1);
        else
            joined.push_back(line);
    }
    std::vector<std::string> body;
    bool inside = false;
    for (const auto& line : joined) {
        const auto tokens = split(line);
        if (tokens.empty() || tokens[0][0] == '*')
            continue;
        if (!inside && tokens.size() > 1 && lower(tokens[0]) == ".subckt" && tokens[1] == name) {
            inside = true;
            header = line;
            continue;
        }
        if (inside && lower(tokens[0]).rfind(".ends", 0) == 0)
            return body;
        if (inside)
            body.push_back(line);
    }
    throw Failure("the netlist holds no complete subcircuit " + name);
}

// the complementary pair whose drains are on net
std::vector<Device> pair_driving(const std::vector<Device>& devices, const std::string& net)
{
    std::vector<Device> pair;
    for (const auto& device : devices)
        if (device.tokens.size() > 5 && device.tokens[1] == net)
            pair.push_back(device);
    if (pair.size() != 2 || pair[0].tokens[2] != pair[1].tokens[2] ||
        lower(pair[0].tokens[5]).find("pmos") == lower(pair[1].tokens[5]).find("pmos"))
        throw Failure("the dco's net " + net + " is not driven by one inverter");
    return pair;
}

// the complementary pair whose gates are on net
std::vector<Device> pair_driven_by(const std::vector<Device>& devices, const std::string& net)
{
    std::vector<Device> pair;
    for (const auto& device : devices)
        if (device.tokens.size() > 5 && device.tokens[2] == net)
            pair.push_back(device);
    if (pair.size() != 2 || pair[0].tokens[1] != pair[1].tokens[1] ||
        lower(pair[0].tokens[5]).find("pmos") == lower(pair[1].tokens[5]).find("pmos"))
        throw Failure("the net " + net + " does not drive exactly one inverter");
    return pair;
}

void read_devices(const std::vector<std::string>& body, std::vector<Device>& devices,
                  std::vector<std::string>& capacitors)
{
    for (const auto& line : body) {
        auto tokens = split(line);
        if (tokens.empty())
            continue;
        const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(tokens[0][0])));
        if (kind == 'N' || kind == 'M')
            devices.push_back({line, tokens});
        else if (kind == 'C')
            capacitors.push_back(line);
    }
}

std::string capacitors_on(const std::vector<std::string>& capacitors, const std::string& net)
{
    std::string text;
    for (const auto& line : capacitors) {
        const auto tokens = split(line);
        if (tokens.size() > 3 && (tokens[1] == net || tokens[2] == net))
            text += line + "\n";
    }
    return text;
}

std::string replace_net(const Device& device, const std::string& from, const std::string& to)
{
    std::string text = device.tokens[0];
    for (std::size_t k = 1; k < device.tokens.size(); ++k)
        text += " " + ((k <= 4 && device.tokens[k] == from) ? to : device.tokens[k]);
    return text + "\n";
}

double stop_of(const std::vector<Step>& steps)
{
    double stop = 0.0;
    for (const auto& step : steps)
        stop += step.length;
    return stop;
}

std::string code_pwl(const std::vector<Step>& steps, int bit, double vdd)
{
    std::string text = "Vcode" + std::to_string(bit) + " code" + std::to_string(bit) + "_s 0 pwl(0 ";
    double level = ((steps.front().code >> bit) & 1) ? vdd : 0.0;
    text += number(level);
    double start = 0.0;
    for (const auto& step : steps) {
        const double next = ((step.code >> bit) & 1) ? vdd : 0.0;
        if (next != level && start > 0.0)
            text += "\n+ " + number(start) + " " + number(level) + " " + number(start + edge_time) + " " + number(next);
        level = next;
        start += step.length;
    }
    text += ")\nRcode" + std::to_string(bit) + " code" + std::to_string(bit) + "_s code" + std::to_string(bit) + " 1k\n";
    return text;
}

// the stimulus is a cosine of a piecewise-linear phase in cycles, so every step has its
// own frequency and the phase never jumps. a stopped step holds the phase at a whole
// cycle, where the ring node of the dco sits high.
std::string phase_pwl(const std::vector<Step>& steps)
{
    std::string text = "Vphase phase 0 pwl(0 0";
    double time = 0.0;
    double phase = 0.0;
    for (const auto& step : steps) {
        if (step.frequency <= 0.0 && phase != std::floor(phase))
            throw Failure("a stopped step must not follow a running one");
        time += step.length;
        phase += step.frequency * step.length;
        text += "\n+ " + number(time) + " " + number(phase);
    }
    return text + ")\n";
}

}

std::string drive_stage(const Corner& corner)
{
    std::string header;
    const auto body = subckt_lines(bench::read_netlist(corner), "dco", header);
    const auto ports = split(header);
    if (std::find(ports.begin(), ports.end(), "out") == ports.end())
        throw Failure("the dco subcircuit has no port out");

    std::vector<Device> devices;
    std::vector<std::string> capacitors;
    read_devices(body, devices, capacitors);

    const auto last = pair_driving(devices, "out");
    const std::string middle = last[0].tokens[2];
    const auto first = pair_driving(devices, middle);
    const std::string ring = first[0].tokens[2];

    std::string text = ".subckt ilfd_drive in out VDD VSS\n";
    for (const auto& device : first)
        text += replace_net(device, ring, "in");
    for (const auto& device : last)
        text += replace_net(device, ring, "in");
    return text + capacitors_on(capacitors, middle) + ".ends\n";
}

std::string input_stages(const Corner& corner, const std::string& cell, const std::string& port,
                         const std::string& name)
{
    std::string header;
    const auto body = subckt_lines(bench::read_netlist(corner), cell, header);
    const auto ports = split(header);
    if (std::find(ports.begin() + 2, ports.end(), port) == ports.end())
        throw Failure("the " + cell + " subcircuit has no port " + port);

    std::vector<Device> devices;
    std::vector<std::string> capacitors;
    read_devices(body, devices, capacitors);
    const auto first = pair_driven_by(devices, port);
    const std::string middle = first[0].tokens[1];
    const auto second = pair_driven_by(devices, middle);
    const std::string last = second[0].tokens[1];

    std::string text = ".subckt " + name + " " + port + " VDD VSS\n";
    for (const auto& device : first)
        text += device.line + "\n";
    for (const auto& device : second)
        text += device.line + "\n";

    // MOS capacitors on the last node come along with their line tied to VSS. Without them
    // that node is driven hard into almost nothing, and at ff the DCO's decks lost Newton
    // convergence at a 2 ps step behind the DCC's 4-fin input stage
    for (const auto& device : devices) {
        const auto& t = device.tokens;
        if (t.size() > 5 && t[2] == last && t[1] == t[3] && t[1] == t[4])
            text += replace_net(device, t[1], "VSS");
    }
    return text + capacitors_on(capacitors, middle) + capacitors_on(capacitors, last) + ".ends\n";
}

std::string divider_input(const Corner& corner)
{
    return input_stages(corner, "tspc_div", "clk", "ilfd_divider_input");
}

std::string initial_conditions(const Corner& corner, const std::string& stem, bool stopped)
{
    const double vdd = corner.vdd;
    std::string bias = bench::preamble(corner, "ilfd bias", false);
    bias += "Vinj inj 0 " + number(vdd / 2) + "\n";
    bias += bench::code_sources("code", 4, 0, vdd);
    bias += "Xilfd inj code0 code1 code2 code3 out vdd 0 ilfd\n";
    bias += ".control\nset num_threads=1\ntran 1p 100p 0 1p uic\n";
    bias += "wrdata " + stem + "_bias.txt v(xilfd.bn) v(xilfd.bp)\nrusage totiter tranpoints\necho loop_deck_done\n.endc\n.end\n";
    bench::simulate(corner, stem + "_bias", bias, 1e-12);
    const meas::Waveform wave = bench::waveform(corner, stem + "_bias.txt", 100e-12);
    const double inj = stopped ? vdd : vdd / 2;
    return ".ic v(inj)=" + number(inj) + " v(xilfd.injb)=" + number(vdd - inj) + " v(xilfd.gn)=" +
           number(wave.signals.at(0).back()) + " v(xilfd.gp)=" + number(wave.signals.at(1).back()) + "\n";
}

std::vector<StepResult> run_steps(const Corner& corner, const std::string& stem, const std::vector<Step>& steps,
                                  Load load)
{
    if (steps.empty())
        throw Failure(stem + ": no steps");
    const double vdd = corner.vdd;
    const double stop = stop_of(steps);
    const bool starts_stopped = steps.front().frequency <= 0.0;

    std::string deck = bench::preamble(corner, "ilfd stepped through codes and input frequencies", false, false);
    deck += drive_stage(corner);
    deck += phase_pwl(steps);
    deck += "Bstimulus stimulus 0 v=" + number(vdd / 2) + "*(1+cos(6.283185307179586*v(phase)))\n";
    deck += "Rstimulus stimulus ring " + number(source_resistance) + "\n";
    deck += "Xdrive ring inj vdd 0 ilfd_drive\n";
    deck += "Xilfd inj code0 code1 code2 code3 out vdd 0 ilfd\n";
    deck += "Cw_inj inj 0 {1f*wire}\nCw_out out 0 {1f*wire}\n";
    if (load == Load::divider) {
        deck += "Xdiv out n0 n1 n2 n3 sync div divq_i divq_q vdd 0 tspc_div\n";
        deck += "Cw_div div 0 {1f*wire}\nCw_divq_i divq_i 0 {1f*wire}\nCw_divq_q divq_q 0 {1f*wire}\n";
        deck += bench::code_sources("n", 4, divider_n2 - 1, vdd) + bench::code_source("sync", 0.0);
    } else {
        deck += divider_input(corner);
        deck += "Xdiv out vdd 0 ilfd_divider_input\n";
    }
    for (int bit = 0; bit < 4; ++bit)
        deck += code_pwl(steps, bit, vdd);

    deck += initial_conditions(corner, stem, starts_stopped);

    deck += ".control\nset num_threads=1\ntran 1p " + number(stop) + " 0 MAXSTEP uic\n";
    deck += "wrdata " + stem + ".txt v(inj) v(out)\nrusage totiter tranpoints\necho loop_deck_done\n.endc\n.end\n";
    bench::simulate(corner, stem, deck, maximum_step);

    const meas::Waveform wave = bench::waveform(corner, stem + ".txt", stop);
    const auto inj_edges = bench::rising(wave, 0, vdd / 2);
    const auto out_edges = bench::rising(wave, 1, vdd / 2);

    std::vector<StepResult> results;
    double start = 0.0;
    for (const auto& step : steps) {
        const meas::Window window{start + step.settle, start + step.length};
        start += step.length;
        results.push_back(judge_step(step, inj_edges, out_edges, window));
    }
    return results;
}

StepResult judge_step(const Step& step, const std::vector<double>& input_edges,
                      const std::vector<double>& output_edges, meas::Window window)
{
    StepResult result;
    result.step = step;
    const auto outs = meas::in_window(output_edges, window);
    if (outs.size() < 2)
        return result;
    result.output = (outs.size() - 1) / (outs.back() - outs.front());
    if (step.frequency <= 0.0)
        return result;
    const auto ins = meas::in_window(input_edges, window);
    if (ins.size() < 2)
        throw Failure("the input does not switch in a running step");
    result.input = (ins.size() - 1) / (ins.back() - ins.front());

    // input cycles in every output cycle, and the output's phase against the input
    const auto counts = meas::cycle_counts(outs, input_edges);
    const int divide = counts.front();
    const bool steady = std::all_of(counts.begin(), counts.end(), [&](int n) { return n == divide; });
    std::vector<double> phases;
    for (double t : outs) {
        const auto after = std::upper_bound(input_edges.begin(), input_edges.end(), t);
        if (after == input_edges.begin() || after == input_edges.end())
            continue;
        phases.push_back((t - *(after - 1)) / (*after - *(after - 1)));
    }
    if (phases.size() < 2)
        return result;
    for (double phase : phases) {
        double difference = phase - phases.front();
        difference -= std::round(difference);
        result.phase_spread = std::max(result.phase_spread, std::fabs(difference));
    }
    result.divide = steady && divide > 0 && result.phase_spread < phase_tolerance ? divide : 0;
    return result;
}

std::vector<double> free_running(const Corner& corner, Load load, const std::string& stem)
{
    // a 1.8 ns window holds three rising edges down to 1.67 GHz; code 0 runs at 1.73 GHz
    // at ss, and a 1.0 ns window can hold a single edge below 2 GHz
    std::vector<Step> steps;
    for (int code = 0; code < code_count; ++code)
        steps.push_back({code, 0.0, 2.2e-9, 0.4e-9});
    const auto results = run_steps(corner, stem, steps, load);
    std::vector<double> frequencies;
    for (const auto& result : results) {
        if (!(result.output > 0.0))
            throw Failure(stem + ": code " + std::to_string(result.step.code) + " does not oscillate");
        frequencies.push_back(result.output);
    }
    return frequencies;
}

namespace {

// one open edge of one code: the ratio of the input to twice the free-running frequency
// that locked last, and the one that failed, 0 while none has
struct Edge {
    double inside = 1.0;
    double outside = 0.0;
    double input = 0.0;
};

double next_probe(const Edge& edge, int side)
{
    if (edge.outside > 0.0)
        return (edge.inside + edge.outside) / 2;
    return edge.inside == 1.0 ? 1.0 + side * first_probe : edge.inside + side * probe_stride;
}

}

std::vector<LockRange> lock_ranges(const Corner& corner, const std::vector<int>& codes,
                                   const std::vector<double>& free_running, Load load, const std::string& stem)
{
    std::map<int, Edge> lows, highs;
    for (int code : codes) {
        lows[code] = {};
        highs[code] = {};
    }

    auto record = [&](const std::vector<StepResult>& results) {
        for (const auto& result : results) {
            const int code = result.step.code;
            const double ratio = result.step.frequency / (2 * free_running.at(code));
            if (ratio == 1.0) {
                if (result.divide != 2)
                    throw bench::Miss("code " + std::to_string(code) +
                                      " does not divide by 2 at twice its free-running frequency");
                continue;
            }
            Edge& edge = ratio < 1.0 ? lows[code] : highs[code];
            if (result.divide == 2) {
                edge.inside = ratio;
                edge.input = result.input;
            } else {
                edge.outside = ratio;
            }
        }
    };

    for (int round = 0; round < search_rounds; ++round) {
        // the first round starts every code at twice its free-running frequency, which must
        // lock; after that each probe starts from the state the one before left
        std::vector<Step> steps;
        for (int code : codes) {
            const double centre = 2 * free_running.at(code);
            if (round == 0)
                steps.push_back({code, centre, 5 * 2 / centre, 2 * 2 / centre});
            for (int side : {-1, 1}) {
                const Edge& edge = side < 0 ? lows[code] : highs[code];
                const double probe = std::min(next_probe(edge, side) * centre, highest_input);
                steps.push_back({code, probe, 4 * 2 / probe, 2 * 2 / probe});
            }
        }
        record(run_steps(corner, stem + "_" + std::to_string(round), steps, load));
    }

    // with strong injection (ss at -40 C) a code can lock past the last probe; its open
    // edges are walked outwards in strides that double, for a few decks at most
    for (int round = 0; round < open_rounds; ++round) {
        std::vector<Step> steps;
        for (int code : codes) {
            const double centre = 2 * free_running.at(code);
            for (int side : {-1, 1}) {
                const Edge& edge = side < 0 ? lows[code] : highs[code];
                const double ratio = edge.inside + side * probe_stride * (2 << round);
                if (edge.outside > 0.0 || ratio <= 0.0 || ratio * centre > highest_input)
                    continue;
                steps.push_back({code, ratio * centre, 4 * 2 / (ratio * centre), 2 * 2 / (ratio * centre)});
            }
        }
        if (steps.empty())
            break;
        record(run_steps(corner, stem + "_open_" + std::to_string(round), steps, load));
    }

    std::vector<LockRange> ranges;
    for (int code : codes) {
        LockRange range;
        range.code = code;
        range.free_running = free_running.at(code);
        const Edge& low = lows[code];
        const Edge& high = highs[code];
        range.low = low.input > 0.0 ? low.input : 2 * range.free_running;
        range.high = high.input > 0.0 ? high.input : 2 * range.free_running;
        range.low_open = !(low.outside > 0.0);
        range.high_open = !(high.outside > 0.0);
        ranges.push_back(range);
    }
    return ranges;
}

double band_of(const std::vector<double>& table, double frequency)
{
    if (table.size() < 2)
        throw Failure("the band table has fewer than two bands");
    for (std::size_t k = 1; k < table.size(); ++k)
        if (!(table[k] > table[k - 1]))
            throw Failure("the band table is not monotonic at band " + std::to_string(k));
    // beyond either end the nearest step is carried on
    std::size_t k = 1;
    while (k + 1 < table.size() && frequency > table[k])
        ++k;
    const double low = std::log(table[k - 1]), high = std::log(table[k]);
    return (k - 1) + (std::log(frequency) - low) / (high - low);
}

int sar_code(const std::vector<double>& free_running, double target)
{
    if (free_running.size() != static_cast<std::size_t>(code_count))
        throw Failure("the SAR needs the free-running frequency of all 16 codes");
    int code = 0;
    for (int bit = 3; bit >= 0; --bit)
        if (free_running[code | (1 << bit)] <= target / 2)
            code |= 1 << bit;
    if (code < code_count - 1 &&
        std::fabs(free_running[code + 1] - target / 2) < std::fabs(free_running[code] - target / 2))
        ++code;
    return code;
}

double margin_pct(const LockRange& range, double input)
{
    return 100.0 * std::min(range.high / input - 1.0, 1.0 - range.low / input);
}

double worst_margin_pct(const std::vector<LockRange>& ranges, double low, double high, double* worst_input)
{
    if (ranges.empty())
        throw Failure("no lock ranges to judge");
    // the best code's margin changes slope only at edges and their crossings, so a grid
    // of 1 MHz finds the worst input to within that
    double worst = 1e9;
    const int points = static_cast<int>(std::lround((high - low) / 1e6));
    for (int k = 0; k <= points; ++k) {
        const double input = low + (high - low) * k / points;
        double best = -1e9;
        for (const auto& range : ranges)
            best = std::max(best, margin_pct(range, input));
        if (best < worst) {
            worst = best;
            if (worst_input)
                *worst_input = input;
        }
    }
    return worst;
}

}
