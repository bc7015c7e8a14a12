#include "dtc.hpp"
#include "edge_noise.hpp"
#include "tdc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <map>
#include <random>
#include <regex>
#include <set>
#include <sstream>

namespace bench {

namespace {

// threshold offset of a one-fin device, and the bench's fixed draw of every device's offset
constexpr double sigma_one_fin = 30e-3;
constexpr std::uint32_t mismatch_seed = 1;

// one rising ref edge after the nodes have settled from their initial conditions
constexpr double edge_time = 0.3e-9;
constexpr double reference_edge = 30e-12;
constexpr double curve_tail = 0.1e-9;
constexpr double curve_step = 1e-12;

// the curve deck stops this long after the full-code delay that the power deck measured, because
// its maximum step makes every quiet picosecond a time point
constexpr double curve_margin = 1.1;

// a whole reference period at full code for the power
constexpr double period = 4e-9;
constexpr double power_start = 0.2e-9;

// the segment of bits 0 to 6, whose two ends are simulated in every segment
constexpr int segment = 128;
constexpr int low_bits = 7;

// the bench's own load on the copies of the curve deck: a gate of 32 nmos and 32 pmos fins, as
// the 16 sampler clocks (a two-fin tail and two one-fin precharge devices each)
const char* const bench_load =
    ".subckt dtc_bench_load a VDD VSS\n"
    "Nln y a VSS VSS nmos_lvt l=20n nfin=32\n"
    "Nlp y a VDD VDD pmos_lvt l=20n nfin=32\n"
    "Cly y VSS {1f*cscale}\n"
    ".ends\n";

// three bias points along each edge, from a tenth of the way off its resting level to its crossing
constexpr int edge_points = 3;
constexpr double edge_start = 0.1;
constexpr double flicker_frequency = 1e6;
constexpr double white_frequency = 1e9;

double normal(std::mt19937& generator)
{
    const double u1 = (static_cast<double>(generator()) + 0.5) / 4294967296.0;
    const double u2 = (static_cast<double>(generator()) + 0.5) / 4294967296.0;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * std::acos(-1.0) * u2);
}

std::vector<std::string> cell_lines(const std::string& netlist, const std::string& cell)
{
    std::istringstream input(netlist);
    std::vector<std::string> lines;
    bool inside = false;
    const std::regex opening("^\\s*\\.subckt\\s+" + cell + "(\\s|$)", std::regex::icase);
    const std::regex closing("^\\s*\\.ends", std::regex::icase);
    for (std::string line; std::getline(input, line);) {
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

std::string with_offset(const std::string& line, const std::string& offset)
{
    std::string out = line;
    const std::size_t comment = out.find('$');
    if (comment == std::string::npos)
        return out + " " + offset;
    return out.insert(comment, offset + " ");
}

// the dtc as dtc_mm with a threshold offset on every device, and its varactor units as
// dtc_mm_varactor with the offset as a parameter. every deck of the bench uses this one draw
struct MismatchedDtc {
    std::string text;
    int devices = 0;
};

MismatchedDtc mismatched_dtc(const Corner& corner)
{
    const std::string netlist = read_netlist(corner);
    const std::regex fins("\\bnfin\\s*=\\s*\\{?([0-9]+)\\}?", std::regex::icase);
    const std::regex varactor_instance("^(\\s*x\\S+(\\s+\\S+){3})\\s+varactor(\\s|$)", std::regex::icase);
    std::mt19937 generator(mismatch_seed);
    MismatchedDtc result;

    result.text = "* the dtc with the bench's threshold offsets, seed " + std::to_string(mismatch_seed) + "\n";
    for (const std::string& line : cell_lines(netlist, "varactor")) {
        std::string out = std::regex_replace(line, std::regex("^(\\s*\\.subckt\\s+)varactor", std::regex::icase),
                                             "$1dtc_mm_varactor");
        if (out != line)
            out += " dvt=0";
        else if (!line.empty() && (line[0] == 'N' || line[0] == 'n'))
            out = with_offset(line, "delvtrand={dvt}");
        result.text += out + "\n";
    }

    for (const std::string& line : cell_lines(netlist, "dtc")) {
        std::string out = std::regex_replace(line, std::regex("^(\\s*\\.subckt\\s+)dtc(\\s)", std::regex::icase),
                                             "$1dtc_mm$2");
        const bool device = !line.empty() && (line[0] == 'N' || line[0] == 'n');
        std::smatch match;
        const bool unit = std::regex_search(line, match, varactor_instance);
        if (device || unit) {
            std::smatch count;
            if (!std::regex_search(line, count, fins))
                throw Failure("dtc device without a plain fin count: " + line);
            const double offset = sigma_one_fin / std::sqrt(std::stod(count[1].str())) * normal(generator);
            if (device) {
                out = with_offset(line, "delvtrand=" + number(offset));
            } else {
                out = std::regex_replace(line, std::regex("\\s+varactor(\\s|$)", std::regex::icase),
                                         " dtc_mm_varactor$1");
                out = with_offset(out, "dvt=" + number(offset));
            }
            ++result.devices;
        }
        result.text += out + "\n";
    }
    return result;
}

int count_devices(const Corner& corner)
{
    int devices = 0;
    for (const std::string& line : cell_lines(read_netlist(corner), "dtc"))
        if (!line.empty() && (line[0] == 'N' || line[0] == 'n' || line[0] == 'X' || line[0] == 'x'))
            ++devices;
    return devices;
}

std::vector<int> simulated_codes()
{
    std::set<int> codes{0, dtc_codes - 1};
    for (int k = 0; k < low_bits; ++k) {
        codes.insert(1 << k);
        codes.insert((1 << k) - 1);
    }
    for (int h = 1; h < dtc_codes / segment; ++h) {
        codes.insert(h * segment);
        codes.insert(h * segment - 1);
    }
    return {codes.begin(), codes.end()};
}

std::string copy_name(int code)
{
    return "c" + std::to_string(code);
}

// the nets of the dtc that the noise estimate holds, in its own names
std::vector<std::string> dtc_nets()
{
    std::vector<std::string> nets{"n0"};
    for (int s = 1; s <= 8; ++s)
        nets.push_back("s" + std::to_string(s));
    for (int k = 0; k < dtc_bits; ++k)
        nets.push_back("l" + std::to_string(k));
    return nets;
}

// initial conditions of one copy with ref low: the stages alternate from n0 high, and a code line
// is the inverse of its bit
std::string initial_conditions(const std::string& dtc, const std::string& refbuf, int code, double vdd)
{
    std::string text = ".ic v(" + dtc + ".n0)=" + number(vdd);
    for (int s = 1; s <= 8; ++s)
        text += " v(" + dtc + ".s" + std::to_string(s) + ")=" + number(s % 2 ? 0.0 : vdd);
    for (int k = 0; k < dtc_bits; ++k)
        text += " v(" + dtc + ".l" + std::to_string(k) + ")=" + number(((code >> k) & 1) ? 0.0 : vdd);
    text += "\n.ic v(" + refbuf + ".r1)=" + number(vdd) + " v(" + refbuf + ".r2)=0 v(" + refbuf + ".r3)=" +
            number(vdd) + "\n";
    return text;
}

std::string reference_source(double vdd, bool falling)
{
    std::string text = "Vref_s ref_s 0 pwl(0 0 " + number(edge_time - reference_edge / 2) + " 0 " +
                       number(edge_time + reference_edge / 2) + " " + number(vdd);
    if (falling)
        text += " " + number(edge_time + period / 2 - reference_edge / 2) + " " + number(vdd) + " " +
                number(edge_time + period / 2 + reference_edge / 2) + " 0";
    return text + ")\n";
}

// one copy: its own 100 Ohm from the shared source, refbuf, the dtc and the wire between them
std::string dtc_copy(const std::string& name, int code, double vdd)
{
    std::string text = "Rref_" + name + " ref_s ref_in_" + name + " 100\n";
    text += "Xrefbuf_" + name + " ref_in_" + name + " ref_" + name + " vdd 0 refbuf\n";
    text += "Xd_" + name + " ref_" + name;
    for (int k = 0; k < dtc_bits; ++k)
        text += " " + name + "_code" + std::to_string(k);
    text += " out_" + name + " vdtc 0 dtc_mm\n";
    text += code_sources(name + "_code", dtc_bits, code, vdd);
    text += "Cw_ref_" + name + " ref_" + name + " 0 {1f*wire}\nCw_out_" + name + " out_" + name + " 0 {1f*wire}\n";
    text += initial_conditions("xd_" + name, "xrefbuf_" + name, code, vdd);
    return text;
}

struct CurveRun {
    std::map<int, double> simulated;
    double real_full = 0.0;
    meas::Waveform wave;
    std::vector<std::string> columns;
    double stop = 0.0;
};

// every code of simulated_codes() on a copy with the bench load, and full code once more with the
// tdc's stop input and the lock window's ref input as the loop wires them. one rising edge
// reaches every copy at once, so all delays come from the same time steps
CurveRun run_curve(const Corner& corner, const std::string& stem, const MismatchedDtc& dtc, double longest)
{
    const double vdd = corner.vdd;
    std::string deck = preamble(corner, "dtc code-to-delay curve", false);
    deck += tdc_options();
    deck += dtc.text + bench_load;
    deck += "Vdtc vdtc 0 {vdd}\n";
    deck += reference_source(vdd, false);

    const auto codes = simulated_codes();
    for (int code : codes) {
        const std::string name = copy_name(code);
        deck += dtc_copy(name, code, vdd);
        deck += "Xload_" + name + " out_" + name + " vdd 0 dtc_bench_load\n";
    }
    const std::string real = "real";
    deck += dtc_copy(real, dtc_codes - 1, vdd);
    deck += "Vdiv div 0 0\n";
    deck += "Xtdc div out_real q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 vdd 0 tdc\n";
    deck += "Xwindow out_real tap8 in1 in2 vdd 0 ld_window\n";
    deck += "Cw_tap8 tap8 0 {1f*wire}\nCw_in1 in1 0 {1f*wire}\nCw_in2 in2 0 {1f*wire}\n";
    for (int k = 0; k < 16; ++k)
        deck += "Cw_q" + std::to_string(k) + " q" + std::to_string(k) + " 0 {1f*wire}\n";

    // every output must rise exactly once within the run, which is checked below
    CurveRun run;
    run.stop = edge_time + longest + curve_tail;
    std::vector<std::string> columns;
    for (int code : codes) {
        columns.push_back("ref_in_" + copy_name(code));
        columns.push_back("out_" + copy_name(code));
    }
    columns.push_back("ref_in_real");
    columns.push_back("ref_real");
    columns.push_back("out_real");
    for (const auto& net : dtc_nets())
        columns.push_back("xd_real." + net);
    for (int k = 0; k < dtc_bits; ++k)
        columns.push_back("real_code" + std::to_string(k));

    deck += ".control\nset num_threads=1\ntran 0.1p " + number(run.stop) + " 0 MAXSTEP uic\nwrdata " + stem + ".txt";
    for (const auto& net : columns)
        deck += " v(" + net + ")";
    deck += "\nrusage totiter tranpoints\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, stem, deck, curve_step);

    run.wave = waveform(corner, stem + ".txt", run.stop);
    if (run.wave.signals.size() != columns.size())
        throw Failure(stem + ".txt holds " + std::to_string(run.wave.signals.size()) + " signals, not " +
                      std::to_string(columns.size()));
    run.columns = columns;

    const double half = vdd / 2;
    auto delay = [&](int in, int out, const std::string& what) {
        const auto starts = rising(run.wave, in, half);
        const auto ends = rising(run.wave, out, half);
        if (starts.size() != 1)
            throw Failure(stem + ": " + what + " has " + std::to_string(starts.size()) + " ref_in edges, not one");
        if (ends.size() != 1)
            throw Failure(stem + ": " + what + " has " + std::to_string(ends.size()) +
                          " rising output edges within the run, not one");
        return ends.front() - starts.front();
    };
    for (std::size_t n = 0; n < codes.size(); ++n)
        run.simulated[codes[n]] = delay(static_cast<int>(2 * n), static_cast<int>(2 * n + 1), "code " + std::to_string(codes[n]));
    run.real_full = delay(static_cast<int>(2 * codes.size()), static_cast<int>(2 * codes.size() + 2), "full code with the real load");
    return run;
}

int column(const CurveRun& run, const std::string& net)
{
    const auto found = std::find(run.columns.begin(), run.columns.end(), net);
    if (found == run.columns.end())
        throw Failure("dtc curve: " + net + " was not recorded");
    return static_cast<int>(found - run.columns.begin());
}

// the curve from the simulated codes: each segment of 128 codes runs between its two simulated
// ends, with the shape inside it from the weights of bits 0 to 6 (code 2^k less code 0)
std::vector<double> built_curve(const std::map<int, double>& simulated)
{
    auto at = [&](int code) {
        const auto found = simulated.find(code);
        if (found == simulated.end())
            throw Failure("dtc curve: code " + std::to_string(code) + " was not simulated");
        return found->second;
    };
    std::vector<double> weight(low_bits);
    for (int k = 0; k < low_bits; ++k)
        weight[k] = at(1 << k) - at(0);
    auto low_curve = [&](int low) {
        double sum = 0;
        for (int k = 0; k < low_bits; ++k)
            if ((low >> k) & 1)
                sum += weight[k];
        return sum;
    };
    const double span = low_curve(segment - 1);
    if (!(span > 0))
        throw Failure("dtc curve: bits 0 to 6 add no delay");

    std::vector<double> delay(dtc_codes);
    for (int h = 0; h < dtc_codes / segment; ++h) {
        const double start = at(h * segment);
        const double scale = (at(h * segment + segment - 1) - start) / span;
        for (int low = 0; low < segment; ++low)
            delay[h * segment + low] = start + scale * low_curve(low);
    }
    return delay;
}

struct PowerRun {
    double power = 0.0;
    double full_delay = 0.0;
};

// transient of the power deck: the dtc at full code with the bench load through a whole period
PowerRun measure_power(const Corner& corner, const std::string& stem, const MismatchedDtc& dtc)
{
    const double vdd = corner.vdd;
    std::string deck = preamble(corner, "dtc supply power at full code", false);
    deck += tdc_options();
    deck += dtc.text + bench_load;
    deck += "Vdtc vdtc 0 {vdd}\n";
    deck += reference_source(vdd, true);
    deck += dtc_copy("p", dtc_codes - 1, vdd);
    deck += "Xload_p out_p vdd 0 dtc_bench_load\n";
    const double from = edge_time - power_start, stop = from + period;
    deck += ".control\nset num_threads=1\ntran 0.1p " + number(stop) + " 0 MAXSTEP uic\nwrdata " + stem +
            ".txt i(vdtc) v(out_p) v(ref_in_p)\nrusage totiter tranpoints\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, stem, deck, 2e-12);

    const meas::Waveform wave = waveform(corner, stem + ".txt", stop);
    if (wave.signals.size() != 3)
        throw Failure(stem + ".txt holds " + std::to_string(wave.signals.size()) + " signals, not 3");
    const auto outs = rising(wave, 1, vdd / 2);
    const auto ins = rising(wave, 2, vdd / 2);
    if (outs.size() != 1 || ins.size() != 1)
        throw Failure(stem + ": ref_in and the output do not rise exactly once in the period");

    // the supply's charge over one period from just before the rising edge
    double charge = 0;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        const double a = std::max(wave.time[i - 1], from), b = std::min(wave.time[i], stop);
        if (b > a)
            charge -= (wave.signals[0][i - 1] + wave.signals[0][i]) / 2 * (b - a);
    }
    if (!(charge > 0))
        throw Failure(stem + ": the dtc draws no charge from its supply");
    return {charge * vdd / period, outs.front() - ins.front()};
}

// noise

struct Bias {
    std::string net;
    double crossing = 0.0;
    double start = 0.0;
};

// the path's edges in the full-code copy with the real load, traced from n0 to out
std::vector<Bias> path_edges(const Corner& corner, const CurveRun& run)
{
    const double half = corner.vdd / 2;
    std::vector<std::string> path{"xd_real.n0"};
    for (int s = 1; s <= 8; ++s)
        path.push_back("xd_real.s" + std::to_string(s));
    path.push_back("out_real");

    std::vector<Bias> edges;
    for (std::size_t k = 0; k < path.size(); ++k) {
        const bool up = k % 2 == 1;
        const auto& signal = run.wave.signals[column(run, path[k])];
        const auto times = meas::edge_times(run.wave.time, signal, half, up ? meas::Edge::rising : meas::Edge::falling);
        if (times.size() != 1)
            throw Failure("dtc noise: " + path[k] + " has " + std::to_string(times.size()) + " edges, not one");
        Bias bias{path[k], times.front(), 0.0};
        const double rest = signal.front();
        const double level = rest + edge_start * ((up ? corner.vdd : 0.0) - rest);
        const auto starts = meas::edge_times(run.wave.time, signal, level, up ? meas::Edge::rising : meas::Edge::falling);
        auto before = std::lower_bound(starts.begin(), starts.end(), bias.crossing);
        if (before == starts.begin())
            throw Failure("dtc noise: " + path[k] + " has no start to its edge");
        bias.start = *(before - 1);
        edges.push_back(bias);
    }
    return edges;
}

std::map<int, std::vector<double>> read_points(const std::string& path, int expected)
{
    std::map<int, std::vector<double>> values;
    std::istringstream lines(read_file(path));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string key;
        int id = -1;
        if (!(words >> key))
            continue;
        std::vector<double> row;
        if (key != "point" || !(words >> id))
            throw Failure(path + ": unreadable line '" + line + "'");
        for (std::string word; words >> word;) {
            try {
                row.push_back(std::stod(word));
            } catch (const std::exception&) {
                throw Failure(path + ": unreadable line '" + line + "'");
            }
            if (!std::isfinite(row.back()))
                throw Failure(path + ": unreadable line '" + line + "'");
        }
        if (row.size() != 3 && row.size() != 1)
            throw Failure(path + ": unreadable line '" + line + "'");
        values[id] = row;
    }
    if (static_cast<int>(values.size()) != expected)
        throw Failure(path + ": " + std::to_string(values.size()) + " points read back, not " + std::to_string(expected));
    return values;
}

// .noise at bias points along every edge of the path with each net of the dtc held at its
// transient voltage, turned into time as the refbuf and tdc estimates are
double measure_noise(const Corner& corner, const std::string& stem, const MismatchedDtc& dtc, const CurveRun& run,
                     std::vector<NodeNoise>& nodes)
{
    const auto edges = path_edges(corner, run);
    std::vector<std::string> holds{"in", "out"};
    std::vector<std::string> recorded{"ref_real", "out_real"};
    for (const auto& net : dtc_nets()) {
        holds.push_back("xd." + net);
        recorded.push_back("xd_real." + net);
    }
    for (int k = 0; k < dtc_bits; ++k) {
        holds.push_back("code" + std::to_string(k));
        recorded.push_back("real_code" + std::to_string(k));
    }
    auto hold_of = [&](const std::string& net) {
        const auto found = std::find(recorded.begin(), recorded.end(), net);
        if (found == recorded.end())
            throw Failure("dtc noise: " + net + " is on the path but not held");
        return static_cast<int>(found - recorded.begin());
    };

    std::string deck = preamble(corner, "dtc path noise at bias points", false);
    deck += dtc.text;
    deck += "Xd in code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 out vdd 0 dtc_mm\n";
    for (std::size_t h = 0; h < holds.size(); ++h)
        deck += "Vh" + std::to_string(h) + " " + holds[h] + " 0 dc 0 ac 1\n";
    for (std::size_t e = 0; e < edges.size(); ++e) {
        const std::string s = std::to_string(e);
        deck += "Bsense" + s + " sense" + s + " 0 v = i(vh" + std::to_string(hold_of(edges[e].net)) + ")\nRsense" + s +
                " sense" + s + " 0 1e12 noisy=0\n";
    }

    const std::string data = stem + "_points.txt";
    std::remove((corner.dir + "/" + data).c_str());
    deck += ".control\nset num_threads=1\n";
    int expected = 0;
    for (std::size_t e = 0; e < edges.size(); ++e) {
        const Bias& edge = edges[e];
        const int hold = hold_of(edge.net);
        for (int p = 0; p <= edge_points; ++p) {
            const bool current = p == edge_points;
            const double at = current ? edge.crossing
                                      : edge.start + (p + 0.5) * (edge.crossing - edge.start) / edge_points;
            for (std::size_t h = 0; h < holds.size(); ++h)
                deck += "alter vh" + std::to_string(h) + " dc = " +
                        number(interpolate(run.wave.time, run.wave.signals[column(run, recorded[h])], at)) + "\n";
            const std::string id = std::to_string(static_cast<int>(e) * (edge_points + 1) + p);
            if (current) {
                deck += "op\nlet held = i(vh" + std::to_string(hold) + ")\necho point " + id + " $&held >> " + data + "\n";
            } else {
                deck += "noise v(sense" + std::to_string(e) + ") vh" + std::to_string(hold) + " lin 2 " +
                        number(flicker_frequency) + " " + number(white_frequency) + " 1\nsetplot noise1\n";
                deck += "let low = onoise_spectrum[0]\nlet high = onoise_spectrum[1]\nlet referred = inoise_spectrum[1]\n";
                deck += "echo point " + id + " $&low $&high $&referred >> " + data + "\n";
            }
            deck += "destroy all\n";
            ++expected;
        }
    }
    deck += "rusage totiter\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, stem, deck);
    const auto points = read_points(corner.dir + "/" + data, expected);

    double sum = 0;
    nodes.clear();
    for (std::size_t e = 0; e < edges.size(); ++e) {
        const int base = static_cast<int>(e) * (edge_points + 1);
        EdgeSamples samples;
        samples.length = edges[e].crossing - edges[e].start;
        for (int p = 0; p < edge_points; ++p) {
            const auto& row = points.at(base + p);
            if (row.size() != 3)
                throw Failure("dtc noise: point " + std::to_string(base + p) + " holds no noise");
            samples.low.push_back(row[0] * row[0]);
            samples.high.push_back(row[1] * row[1]);
        }
        const auto& current = points.at(base + edge_points);
        if (current.size() != 1)
            throw Failure("dtc noise: point " + std::to_string(base + edge_points) + " holds no current");
        NodeNoise node;
        node.block = "dtc";
        node.net = edges[e].net;
        node.crossing = edges[e].crossing;
        node.current = current[0];
        edge_timing(samples, node.current, node.white, node.flicker);
        sum += node.jitter() * node.jitter();
        nodes.push_back(node);
    }
    return std::sqrt(sum);
}

}

void analyse_dtc(DtcFigures& figures)
{
    const auto& delay = figures.delay;
    if (static_cast<int>(delay.size()) != dtc_codes)
        throw Failure("dtc curve holds " + std::to_string(delay.size()) + " codes, not " + std::to_string(dtc_codes));
    for (double value : delay)
        if (!std::isfinite(value))
            throw Failure("dtc curve holds a value that is not a number");

    figures.range = delay.back() - delay.front();
    figures.lsb = figures.range / (dtc_codes - 1);
    if (!(figures.lsb > 0))
        throw Failure("dtc curve: full code is not later than code 0");

    figures.monotonic = true;
    figures.dnl_max = 0;
    for (int c = 1; c < dtc_codes; ++c) {
        const double step = delay[c] - delay[c - 1];
        if (!(step > 0))
            figures.monotonic = false;
        const double dnl = step / figures.lsb - 1;
        if (std::fabs(dnl) > std::fabs(figures.dnl_max))
            figures.dnl_max = dnl;
    }
    figures.inl_max = 0;
    for (int c = 0; c < dtc_codes; ++c) {
        const double inl = (delay[c] - delay[0]) / figures.lsb - c;
        if (std::fabs(inl) > std::fabs(figures.inl_max))
            figures.inl_max = inl;
    }

    // least squares on x in -1 to 1, so the normal equations stay well conditioned
    auto bow = [&](int order) {
        const int terms = order + 1;
        std::vector<std::vector<double>> a(terms, std::vector<double>(terms + 1, 0.0));
        for (int c = 0; c < dtc_codes; ++c) {
            const double x = 2.0 * c / (dtc_codes - 1) - 1;
            const double y = delay[c] - delay[0];
            for (int i = 0; i < terms; ++i) {
                for (int j = 0; j < terms; ++j)
                    a[i][j] += std::pow(x, i + j);
                a[i][terms] += std::pow(x, i) * y;
            }
        }
        for (int i = 0; i < terms; ++i)
            for (int r = i + 1; r < terms; ++r) {
                const double f = a[r][i] / a[i][i];
                for (int j = i; j <= terms; ++j)
                    a[r][j] -= f * a[i][j];
            }
        std::vector<double> coefficient(terms);
        for (int i = terms - 1; i >= 0; --i) {
            double sum = a[i][terms];
            for (int j = i + 1; j < terms; ++j)
                sum -= a[i][j] * coefficient[j];
            coefficient[i] = sum / a[i][i];
        }
        double peak = 0;
        for (int c = 0; c < dtc_codes; ++c) {
            const double x = 2.0 * c / (dtc_codes - 1) - 1;
            double fit = 0;
            for (int i = 0; i < terms; ++i)
                fit += coefficient[i] * std::pow(x, i);
            peak = std::max(peak, std::fabs(delay[c] - delay[0] - fit));
        }
        return peak;
    };
    figures.bow_line = bow(1);
    figures.bow_parabola = bow(2);
}

DtcFigures measure_dtc_curve(const Corner& corner, const std::string& stem, std::vector<NodeNoise>* nodes)
{
    const MismatchedDtc dtc = mismatched_dtc(corner);
    const PowerRun power = measure_power(corner, stem + "_power", dtc);
    const CurveRun run = run_curve(corner, stem + "_curve", dtc, curve_margin * power.full_delay);

    DtcFigures figures;
    figures.delay = built_curve(run.simulated);
    figures.load_offset = run.real_full - run.simulated.at(dtc_codes - 1);
    for (double& value : figures.delay)
        value += figures.load_offset;
    for (const auto& entry : run.simulated) {
        figures.simulated.push_back(entry.first);
        figures.additivity = std::max(figures.additivity,
                                      std::fabs(figures.delay[entry.first] - figures.load_offset - entry.second));
    }
    analyse_dtc(figures);

    // every simulated pair c - 1, c is a step that the placement could make negative
    figures.smallest_step = INFINITY;
    for (const auto& entry : run.simulated) {
        const auto before = run.simulated.find(entry.first - 1);
        if (before == run.simulated.end())
            continue;
        const double step = entry.second - before->second;
        figures.steps.push_back({entry.first, step});
        figures.smallest_step = std::min(figures.smallest_step, step);
    }
    if (!(figures.smallest_step > 0))
        figures.monotonic = false;

    if (nodes) {
        figures.noise = measure_noise(corner, stem + "_noise", dtc, run, *nodes);
        figures.power = power.power;
    }
    return figures;
}

DtcFigures measure_dtc(const Corner& corner, const std::string& stem)
{
    std::vector<NodeNoise> nodes;
    return measure_dtc_curve(corner, stem, &nodes);
}

std::vector<int> dtc_curve_codes()
{
    return simulated_codes();
}

std::vector<double> build_dtc_curve(const std::map<int, double>& simulated)
{
    return built_curve(simulated);
}

int dtc_instances(const Corner& corner)
{
    return count_devices(corner);
}

std::string describe(const DtcFigures& figures)
{
    std::ostringstream text;
    text.precision(4);
    text << "# simulated codes, each on its own copy of refbuf and the dtc in one transient:";
    for (int code : figures.simulated)
        text << " " << code;
    text << "\n# built codes: every other code, each segment of 128 codes from its two simulated ends with the"
            " shape of bits 0 to 6 from codes 1 to 64 less code 0\n";
    text << "# simulated steps at the carries (code: ps):";
    for (const auto& step : figures.steps)
        text << " " << step.first << ": " << step.second * 1e12;
    text << "\n# full code with the tdc and lock window as load less full code on the bench load: "
         << figures.load_offset * 1e12 << " ps, added to every code\n";
    text << "# largest built less simulated delay over the simulated codes: " << figures.additivity * 1e12 << " ps\n";
    return text.str();
}

}
