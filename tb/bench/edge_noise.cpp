#include "edge_noise.hpp"
#include "ilfd.hpp"
#include "tdc.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <future>
#include <map>
#include <sstream>

namespace bench {

namespace {

// the model's jitter band, over which a flicker term's per-cycle error is integrated
constexpr double band_low = 10e3;
constexpr double band_high = 125e6;
constexpr double flicker_frequency = 1e6;
constexpr double white_frequency = 1e9;

// three bias points along each edge, which starts where the node has left its resting level
// by a tenth of the way to its crossing
constexpr int edge_points = 3;
constexpr double edge_start = 0.1;

// the tdc deck: one ref edge after the samplers have precharged, div ahead of it by the set point
constexpr double reference_time = 0.4e-9;
constexpr double reference_edge = 30e-12;
constexpr double div_edge = 15e-12;
// the deck ends this long after div's edge, past the samplers' decision at the set point
constexpr double tdc_tail = 100e-12;

// the ilfd deck: lock from the bias start, then the flop's data falls and div rises on
// the ck edge after it
constexpr double ilfd_lock_time = 2.0e-9;
constexpr double ilfd_tail = 0.6e-9;
constexpr double source_resistance = 100.0;
constexpr int divider_n = 15;

struct PathNode {
    std::string net;
    bool rising = true;
    std::string block;
    double weight = 1.0;
};

struct EdgeDeck {
    std::string stem;
    std::string title;
    bool tight_charge = true;
    std::string circuit;
    std::string noise_circuit;
    std::string noise_options;
    std::string stimulus;
    std::vector<std::string> holds;
    std::vector<std::vector<PathNode>> chains;
    double after = 0.0;
    double stop = 0.0;
    double max_step = 2e-12;
};

// a node's edge found in the transient
struct Edge {
    PathNode node;
    int hold = -1;
    double start = 0.0;
    double crossing = 0.0;
};

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::vector<double> crossings(const meas::Waveform& wave, int signal, double level, bool rising)
{
    return meas::edge_times(wave.time, wave.signals.at(signal), level,
                            rising ? meas::Edge::rising : meas::Edge::falling);
}

double last_before(const std::vector<double>& times, double limit, const std::string& what)
{
    auto above = std::lower_bound(times.begin(), times.end(), limit);
    if (above == times.begin())
        throw Failure(what + " has no edge before " + number(limit * 1e12) + " ps");
    return *(above - 1);
}

int hold_index(const EdgeDeck& deck, const std::string& net)
{
    const auto found = std::find(deck.holds.begin(), deck.holds.end(), net);
    if (found == deck.holds.end())
        throw Failure(deck.stem + ": " + net + " is on the path but not held");
    return static_cast<int>(found - deck.holds.begin());
}

meas::Waveform run_transient(const Corner& corner, const EdgeDeck& deck)
{
    std::string text = preamble(corner, deck.title, false, deck.tight_charge);
    text += deck.circuit + deck.stimulus;
    text += ".control\nset num_threads=1\ntran 0.1p " + number(deck.stop) + " 0 MAXSTEP uic\nwrdata " + deck.stem +
            ".txt";
    for (const auto& net : deck.holds)
        text += " v(" + net + ")";
    text += "\nrusage totiter tranpoints\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, deck.stem, text, deck.max_step);
    meas::Waveform wave = waveform(corner, deck.stem + ".txt", deck.stop);
    if (wave.signals.size() != deck.holds.size())
        throw Failure(deck.stem + ".txt holds " + std::to_string(wave.signals.size()) + " signals, not " +
                      std::to_string(deck.holds.size()));
    return wave;
}

// each chain is traced back from its last node: that node's first crossing after the deck's
// time, and every node before it the last crossing in its own direction ahead of the next
// node's, so a stage that crosses slightly after its input still counts
std::vector<Edge> find_edges(const Corner& corner, const EdgeDeck& deck, const meas::Waveform& wave)
{
    constexpr double slack = 3e-12;
    const double half = corner.vdd / 2;
    std::vector<Edge> edges;
    for (const auto& chain : deck.chains) {
        std::vector<Edge> found(chain.size());
        double next = 0.0;
        for (std::size_t k = chain.size(); k-- > 0;) {
            Edge& edge = found[k];
            edge.node = chain[k];
            edge.hold = hold_index(deck, chain[k].net);
            const auto times = crossings(wave, edge.hold, half, chain[k].rising);
            const std::string what = deck.stem + ": " + chain[k].net;
            if (k + 1 == chain.size()) {
                auto first = std::lower_bound(times.begin(), times.end(), deck.after);
                if (first == times.end())
                    throw Failure(what + " has no edge after " + number(deck.after * 1e12) + " ps");
                edge.crossing = *first;
            } else {
                edge.crossing = last_before(times, next + slack, what);
                if (next - edge.crossing > 200e-12)
                    throw Failure(what + " crosses " + number((next - edge.crossing) * 1e12) +
                                  " ps ahead of the next node on its path");
            }
            // the resting level is the node's own over the 150 ps before its crossing, because
            // the ilfd's starved first stage does not reach the rails
            const auto& signal = wave.signals[edge.hold];
            double low = signal.front(), high = signal.front();
            bool any = false;
            for (std::size_t i = 0; i < wave.time.size(); ++i)
                if (wave.time[i] >= edge.crossing - 150e-12 && wave.time[i] <= edge.crossing) {
                    low = any ? std::min(low, signal[i]) : signal[i];
                    high = any ? std::max(high, signal[i]) : signal[i];
                    any = true;
                }
            const double level = chain[k].rising ? low + edge_start * (high - low) : high - edge_start * (high - low);
            edge.start = last_before(crossings(wave, edge.hold, level, chain[k].rising), edge.crossing, what);
            next = edge.crossing;
        }
        edges.insert(edges.end(), found.begin(), found.end());
    }
    return edges;
}

// what one noise deck reads back: the node current at each crossing, and the noise density
// at 1 MHz and 1 GHz with the input-referred density at 1 GHz at each point
struct Readings {
    std::map<int, double> current;
    std::map<int, std::vector<double>> noise;
};

Readings read_points(const std::string& path)
{
    Readings readings;
    std::istringstream lines(read_file(path));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string key;
        int id = -1;
        if (!(words >> key))
            continue;
        if (!(words >> id))
            throw Failure(path + ": unreadable line '" + line + "'");
        std::vector<double> values;
        for (std::string word; words >> word;) {
            try {
                values.push_back(std::stod(word));
            } catch (const std::exception&) {
                throw Failure(path + ": unreadable line '" + line + "'");
            }
            if (!std::isfinite(values.back()))
                throw Failure(path + ": unreadable line '" + line + "'");
        }
        if (key == "current" && values.size() == 1)
            readings.current[id] = values[0];
        else if (key == "noise" && values.size() == 3)
            readings.noise[id] = values;
        else
            throw Failure(path + ": unreadable line '" + line + "'");
    }
    return readings;
}

// one analysis of a noise deck
struct Point {
    int id = 0;
    double at = 0.0;
    bool current = false;
    int sense = 0;
    int input = 0;
    std::map<int, double> fixed;
};

// every path node held at its transient voltage at each point, and either the op's current
// into a node's hold or the noise of a sense at 1 MHz and 1 GHz. noise runs its own op, so
// a point with a current runs op alone
Readings run_points(const Corner& corner, const EdgeDeck& deck, const meas::Waveform& wave,
                    const std::vector<std::string>& senses, const std::vector<Point>& points, const std::string& stem,
                    const std::vector<std::string>& free = {})
{
    std::string text = preamble(corner, deck.title + ", noise at bias points", false, deck.tight_charge);
    text += deck.noise_circuit.empty() ? deck.circuit : deck.noise_circuit;
    text += deck.noise_options;
    text += "* holds, every one an input of the noise analysis\n";
    std::vector<bool> held(deck.holds.size());
    for (std::size_t h = 0; h < deck.holds.size(); ++h) {
        held[h] = std::find(free.begin(), free.end(), deck.holds[h]) == free.end();
        if (held[h])
            text += "Vh" + std::to_string(h) + " " + deck.holds[h] + " 0 dc 0 ac 1\n";
    }
    for (std::size_t s = 0; s < senses.size(); ++s)
        text += "Bsense" + std::to_string(s) + " sense" + std::to_string(s) + " 0 v = " + senses[s] + "\nRsense" +
                std::to_string(s) + " sense" + std::to_string(s) + " 0 1e12 noisy=0\n";

    const std::string data = stem + "_points.txt";
    std::remove((corner.dir + "/" + data).c_str());
    text += ".control\nset num_threads=1\n";
    for (const auto& point : points) {
        for (std::size_t h = 0; h < deck.holds.size(); ++h) {
            const auto fixed = point.fixed.find(static_cast<int>(h));
            const double level =
                fixed != point.fixed.end() ? fixed->second : interpolate(wave.time, wave.signals[h], point.at);
            if (held[h])
                text += "alter vh" + std::to_string(h) + " dc = " + number(level) + "\n";
        }
        const std::string id = std::to_string(point.id);
        if (point.current) {
            text += "op\nlet held = i(vh" + std::to_string(point.input) + ")\necho current " + id + " $&held >> " + data +
                    "\n";
        } else {
            text += "noise v(sense" + std::to_string(point.sense) + ") vh" + std::to_string(point.input) + " lin 2 " +
                    number(flicker_frequency) + " " + number(white_frequency) + " 1\nsetplot noise1\n";
            text += "let low = onoise_spectrum[0]\nlet high = onoise_spectrum[1]\nlet referred = inoise_spectrum[1]\n";
            text += "echo noise " + id + " $&low $&high $&referred >> " + data + "\n";
        }
        // every noise analysis keeps a plot of each device's noise, and with them kept the
        // later analyses slowed to seconds each. after this the next spectrum is noise1 again
        text += "destroy all\n";
    }
    text += "rusage totiter\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, stem, text);
    return read_points(corner.dir + "/" + data);
}

double readings_current(const Readings& readings, int id, const std::string& what)
{
    const auto found = readings.current.find(id);
    if (found == readings.current.end())
        throw Failure(what + ": no current read back");
    return found->second;
}

const std::vector<double>& readings_noise(const Readings& readings, int id, const std::string& what)
{
    const auto found = readings.noise.find(id);
    if (found == readings.noise.end())
        throw Failure(what + ": no noise read back");
    return found->second;
}

// the points of every node's edge, split over parts decks run side by side
std::vector<NodeNoise> measure_nodes(const Corner& corner, const EdgeDeck& deck, const meas::Waveform& wave,
                                     const std::vector<Edge>& edges, int parts)
{
    std::vector<std::string> senses;
    for (const auto& edge : edges)
        senses.push_back("i(vh" + std::to_string(edge.hold) + ")");

    std::vector<std::vector<Point>> decks(parts);
    for (std::size_t n = 0; n < edges.size(); ++n) {
        const Edge& edge = edges[n];
        auto& list = decks[n * parts / edges.size()];
        const int base = static_cast<int>(n) * (edge_points + 1);
        const double length = edge.crossing - edge.start;
        for (int k = 0; k < edge_points; ++k)
            list.push_back({base + k, edge.start + (k + 0.5) * length / edge_points, false, static_cast<int>(n),
                            edge.hold, {}});
        list.push_back({base + edge_points, edge.crossing, true, static_cast<int>(n), edge.hold, {}});
    }

    std::vector<std::future<Readings>> runs;
    for (int part = 0; part < parts; ++part)
        runs.push_back(std::async(std::launch::async, [&, part] {
            return run_points(corner, deck, wave, senses, decks[part], deck.stem + "_noise_" + std::to_string(part));
        }));
    Readings readings;
    for (auto& run : runs) {
        const Readings part = run.get();
        readings.current.insert(part.current.begin(), part.current.end());
        readings.noise.insert(part.noise.begin(), part.noise.end());
    }

    std::vector<NodeNoise> nodes;
    for (std::size_t n = 0; n < edges.size(); ++n) {
        const Edge& edge = edges[n];
        const std::string what = deck.stem + ": " + edge.node.net;
        const int base = static_cast<int>(n) * (edge_points + 1);
        EdgeSamples samples;
        samples.length = edge.crossing - edge.start;
        for (int k = 0; k < edge_points; ++k) {
            const auto& values = readings_noise(readings, base + k, what);
            samples.low.push_back(values[0] * values[0]);
            samples.high.push_back(values[1] * values[1]);
        }
        NodeNoise node;
        node.block = edge.node.block;
        node.net = edge.node.net;
        node.crossing = edge.crossing;
        node.weight = edge.node.weight;
        node.current = readings_current(readings, base + edge_points, what);
        edge_timing(samples, node.current, node.white, node.flicker);
        nodes.push_back(node);
    }
    return nodes;
}

// tdc

EdgeDeck tdc_deck(const Corner& corner, double setpoint)
{
    const double vdd = corner.vdd;
    EdgeDeck deck;
    deck.stem = "edge_tdc";
    deck.title = "refbuf, tdc line and sampler edges at the set point";
    deck.circuit = tdc_options() + phase_detector(corner);

    const double div_time = reference_time - setpoint;
    deck.stimulus = "Vref_s ref_s 0 pwl(0 0 " + number(reference_time - reference_edge / 2) + " 0 " +
                    number(reference_time + reference_edge / 2) + " " + number(vdd) + ")\nRref ref_s ref_in 100\n";
    deck.stimulus += "Vdiv_s div_s 0 pwl(0 0 " + number(div_time - div_edge / 2) + " 0 " +
                     number(div_time + div_edge / 2) + " " + number(vdd) + ")\n";
    deck.stimulus += "Xdrv1 div_s div_b vbench 0 bench_inv\nXdrv2 div_b div vbench 0 bench_inv\n";

    // every latch of the samplers is held as well, because with them free each op went
    // through gmin and source stepping and took seconds. the window is left out of the noise
    // decks for the same reason; with ref and tap8 held its load plays no part there
    // the DTC's noise is a source of its own, so with ref_d held it is left out too
    deck.noise_circuit = "Xrefbuf ref_in ref vdd 0 refbuf\n";
    deck.noise_circuit += "Xtdc div ref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 vdd 0 tdc\n";
    deck.holds = {"ref_in", "xrefbuf.r1", "xrefbuf.r2", "xrefbuf.r3", "ref", "ref_d", "div", "xtdc.s1", "xtdc.t8b",
                  "xtdc.d8b", "tap8"};
    for (const char* line : {"a", "b"})
        for (int k = 0; k <= 17; ++k)
            deck.holds.push_back(std::string("xtdc.") + line + std::to_string(k));
    for (int k = 0; k < 16; ++k) {
        const std::string sampler = "xtdc.xs" + std::to_string(k) + ".";
        for (const char* net : {"tail", "xp", "xn", "om", "op", "qb"})
            deck.holds.push_back(sampler + net);
        deck.holds.push_back("q" + std::to_string(k));
    }

    deck.chains.push_back({{"xrefbuf.r1", false, "refbuf"},
                           {"xrefbuf.r2", true, "refbuf"},
                           {"xrefbuf.r3", false, "refbuf"},
                           {"ref", true, "refbuf"}});

    // the tap's time is the mean of its a and b crossings, so each line node counts a quarter
    std::vector<PathNode> a{{"xtdc.s1", false, "tdc line"}}, b;
    for (int k = 0; k <= 8; ++k) {
        a.push_back({"xtdc.a" + std::to_string(k), k % 2 == 0, "tdc line", 0.25});
        b.push_back({"xtdc.b" + std::to_string(k), k % 2 == 1, "tdc line", 0.25});
    }
    deck.chains.push_back(a);
    deck.chains.push_back(b);
    // ref crosses ahead of div by about the DTC's delay, and each chain's last edge is its first
    // after this time
    deck.after = std::min(reference_time, div_time) - 20e-12;
    deck.stop = div_time + tdc_tail;
    return deck;
}

// the sampler of tap 8 as an integrator of its differential input until it regenerates:
// noise and gain into the held latch nodes at points from ref's crossing to where their mean
// has fallen a quarter of the supply, input-referred against twice the gain from a8 alone,
// and turned into time by the slope of a8 less b8 at their crossing. the run's own tap may
// cross some picoseconds away from the decision, so the inputs are held at the crossing
NodeNoise measure_sampler(const Corner& corner, const EdgeDeck& deck, const meas::Waveform& wave)
{
    const double vdd = corner.vdd;
    const int ref = hold_index(deck, "ref_d"), om = hold_index(deck, "xtdc.xs7.om"), op = hold_index(deck, "xtdc.xs7.op");
    const int a8 = hold_index(deck, "xtdc.a8"), b8 = hold_index(deck, "xtdc.b8");
    const double start = last_before(crossings(wave, ref, vdd / 2, true), deck.stop, "edge_tdc: ref");

    double end = -1;
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > start && (wave.signals[om][i] + wave.signals[op][i]) / 2 < 0.75 * vdd) {
            end = wave.time[i];
            break;
        }
    if (end < 0)
        throw Failure("edge_tdc: the tap 8 sampler does not regenerate within the run");

    std::vector<double> difference(wave.time.size());
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        difference[i] = wave.signals[a8][i] - wave.signals[b8][i];
    const auto zeros = meas::edge_times(wave.time, difference, 0.0, meas::Edge::rising);
    const double zero = last_before(zeros, deck.stop, "edge_tdc: a8 less b8");
    const double tap = interpolate(wave.time, wave.signals[a8], zero);

    // in lock the tap crosses as the sampler decides, so its inputs sit at the crossing and
    // its latch nodes at their common level
    std::vector<Point> points;
    for (int k = 0; k < edge_points; ++k) {
        const double at = start + (k + 0.5) * (end - start) / edge_points;
        const double common = (interpolate(wave.time, wave.signals[om], at) + interpolate(wave.time, wave.signals[op], at)) / 2;
        points.push_back({k, at, false, 0, a8, {{a8, tap}, {b8, tap}, {om, common}, {op, common}}});
    }
    const std::string sense = "i(vh" + std::to_string(om) + ") - i(vh" + std::to_string(op) + ")";
    const Readings readings = run_points(corner, deck, wave, {sense}, points, "edge_tdc_sampler",
                                         {"xtdc.xs7.tail", "xtdc.xs7.xp", "xtdc.xs7.xn"});

    EdgeSamples samples;
    samples.length = end - start;
    double gain = 0;
    for (int k = 0; k < edge_points; ++k) {
        const auto& values = readings_noise(readings, k, "edge_tdc: tap 8 sampler");
        samples.low.push_back(values[0] * values[0]);
        samples.high.push_back(values[1] * values[1]);
        gain += 2 * values[1] / values[2] * samples.length / edge_points;
    }

    const double dt = 0.5e-12;
    const double slope =
        (interpolate(wave.time, difference, zero + dt) - interpolate(wave.time, difference, zero - dt)) / (2 * dt);
    if (!(slope > 0) || !(gain > 0))
        throw Failure("edge_tdc: the tap 8 sampler has no gain or its input no slope");

    // the integrated gain times the slope plays the part of a node's current at its crossing
    NodeNoise node;
    node.block = "tdc sampler";
    node.net = "xtdc.xs7";
    node.crossing = zero;
    node.current = gain * slope;
    edge_timing(samples, node.current, node.white, node.flicker);
    return node;
}

// ilfd and tspc_div

EdgeDeck ilfd_deck(const Corner& corner, int code, double dco_frequency)
{
    const double vdd = corner.vdd;
    EdgeDeck deck;
    deck.stem = "edge_ilfd";
    deck.title = "ilfd and tspc_div edges, ilfd locked to the dco's output stage";
    deck.tight_charge = false;
    deck.circuit = "Xilfd inj code0 code1 code2 code3 out vdd 0 ilfd\nCw_inj inj 0 {1f*wire}\nCw_out out 0 {1f*wire}\n";
    deck.circuit += "Xdiv out n0 n1 n2 n3 sync div divq_i divq_q vdd 0 tspc_div\n";
    deck.circuit += "Cw_div div 0 {1f*wire}\nCw_divq_i divq_i 0 {1f*wire}\nCw_divq_q divq_q 0 {1f*wire}\n";
    deck.circuit += "* the tdc's start buffer, four fins\nXstart div start_b vdd 0 bench_inv\n";
    deck.circuit += code_sources("code", 4, code, vdd) + code_sources("n", 4, divider_n, vdd);
    deck.circuit += code_source("sync", vdd);

    // sync holds the counter, and the div flop's data is forced low once, so div rises on
    // the next ck edge without a whole count
    const double data_fall = ilfd_lock_time;
    deck.stimulus = ilfd::drive_stage(corner);
    deck.stimulus += "Vstimulus stimulus 0 sin(" + number(vdd / 2) + " " + number(vdd / 2) + " " +
                     number(dco_frequency) + ")\nRstimulus stimulus ring " + number(source_resistance) + "\n";
    deck.stimulus += "Xdrive ring inj vdd 0 ilfd_drive\n";
    deck.stimulus += "Vdata xdiv.ddv 0 pwl(0 " + number(vdd) + " " + number(data_fall) + " " + number(vdd) + " " +
                     number(data_fall + 10e-12) + " 0)\n";
    deck.stimulus += ilfd::initial_conditions(corner, deck.stem, false);

    // every net of the divider is held, flops and latches too, because with them free each
    // op went through gmin and source stepping
    // at ff and -40 C every op of this deck failed, gmin and source stepping alike, on the
    // nearly floating inner nodes of the varactor units and the divider's stacks. a 1 GOhm
    // shunt on every node and source stepping alone reach it; the shunts' noise current is
    // six decades below the devices'
    deck.noise_options = ".options rshunt=1e9 gminsteps=-1 noopiter\n";
    deck.holds = {"inj", "xilfd.injb", "xilfd.gn", "xilfd.gp", "xilfd.n1", "xilfd.n2", "xilfd.n3", "xilfd.ob", "out",
                  "div", "divq_i", "divq_q"};
    for (const char* net : {"ckb", "ck", "sb", "s", "c0", "c1", "c2", "c0b", "c1b", "c2b", "dec1", "z", "zb", "dec2",
                            "d0", "d1", "d2", "gb", "g", "tc", "tcb", "ldb", "ld", "pn", "dp", "p", "pb", "da", "a",
                            "ddv", "dvq", "divb", "syncb", "rst", "jck", "jckb", "jd"})
        deck.holds.push_back(std::string("xdiv.") + net);
    for (const char* flop : {"xs", "xc0", "xc1", "xc2", "xp", "xa", "xdv"})
        for (const char* net : {"x", "y"})
            deck.holds.push_back(std::string("xdiv.") + flop + "." + net);
    for (const char* flop : {"xji", "xjq"})
        for (const char* net : {"m1", "m2", "s1"})
            deck.holds.push_back(std::string("xdiv.") + flop + "." + net);
    deck.chains.push_back({{"xilfd.n1", false, "ilfd"},
                           {"xilfd.n2", true, "ilfd"},
                           {"xilfd.ob", false, "ilfd"},
                           {"out", true, "ilfd"},
                           {"xdiv.ckb", false, "tspc_div"},
                           {"xdiv.ck", true, "tspc_div"},
                           {"xdiv.xdv.y", false, "tspc_div"},
                           {"xdiv.dvq", true, "tspc_div"},
                           {"xdiv.divb", false, "tspc_div"},
                           {"div", true, "tspc_div"}});
    deck.after = data_fall;
    deck.stop = data_fall + ilfd_tail;
    return deck;
}

// the ilfd must divide by exactly 2 over the cycles before div's edge
void check_lock(const Corner& corner, const EdgeDeck& deck, const meas::Waveform& wave, double before)
{
    const auto in = crossings(wave, hold_index(deck, "inj"), corner.vdd / 2, true);
    const auto out = crossings(wave, hold_index(deck, "out"), corner.vdd / 2, true);
    const meas::Window window{before - 1.5e-9, before};
    const auto ins = meas::in_window(in, window);
    const auto outs = meas::in_window(out, window);
    if (ins.size() < 4 || outs.size() < 2)
        throw Failure("edge_ilfd: too few edges before div's edge");
    const double in_period = (ins.back() - ins.front()) / (ins.size() - 1);
    const double out_period = (outs.back() - outs.front()) / (outs.size() - 1);
    if (std::fabs(out_period / (2 * in_period) - 1) > 0.005)
        throw Failure("edge_ilfd: the ilfd does not divide by 2 (output period " + number(out_period * 1e12) +
                      " ps, input " + number(in_period * 1e12) + " ps)");
}

double block_sum(const std::vector<NodeNoise>& nodes, const std::string& block)
{
    double sum = 0;
    for (const auto& node : nodes)
        if (node.block == block)
            sum += node.weight * node.jitter() * node.jitter();
    return std::sqrt(sum);
}

}

double NodeNoise::jitter() const
{
    return std::sqrt(white * white + flicker * flicker);
}

double EdgeNoise::tdc() const
{
    return std::hypot(tdc_line, sampler);
}

double EdgeNoise::total() const
{
    return std::sqrt(refbuf * refbuf + tdc() * tdc() + ilfd * ilfd + divider * divider);
}

// white: a charge kick before the crossing moves the crossing by the charge over the node's
// current there, so the charge of one-sided density S over the edge gives S t / 2 / I^2.
// flicker: S = K / f moves slowly against the edge, so the per-cycle error has density
// (sum of sqrt(K) dt / I)^2 / f, integrated over the model's band
void edge_timing(const EdgeSamples& samples, double current, double& white, double& flicker)
{
    if (samples.low.empty() || samples.low.size() != samples.high.size() || !(samples.length > 0) ||
        !(std::fabs(current) > 0))
        throw Failure("edge timing needs noise at one or more points, an edge length and a current");
    const double step = samples.length / samples.low.size();
    double charge = 0, coherent = 0;
    for (std::size_t k = 0; k < samples.low.size(); ++k) {
        charge += samples.high[k] / 2 * step;
        coherent += std::sqrt(std::max(0.0, samples.low[k] - samples.high[k]) * flicker_frequency) * step;
    }
    white = std::sqrt(charge) / std::fabs(current);
    flicker = coherent / std::fabs(current) * std::sqrt(std::log(band_high / band_low));
}

EdgeNoise measure_edge_noise(const Corner& corner, int ilfd_code, double dco_frequency, double tdc_setpoint)
{
    const auto start = std::chrono::steady_clock::now();

    auto tdc_part = [&] {
        const EdgeDeck deck = tdc_deck(corner, tdc_setpoint);
        const meas::Waveform wave = run_transient(corner, deck);
        const auto edges = find_edges(corner, deck, wave);
        auto sampler = std::async(std::launch::async, measure_sampler, std::cref(corner), std::cref(deck), std::cref(wave));
        auto nodes = measure_nodes(corner, deck, wave, edges, 2);
        nodes.push_back(sampler.get());
        return nodes;
    };
    auto ilfd_part = [&] {
        const EdgeDeck deck = ilfd_deck(corner, ilfd_code, dco_frequency);
        const meas::Waveform wave = run_transient(corner, deck);
        const auto edges = find_edges(corner, deck, wave);
        check_lock(corner, deck, wave, edges.front().crossing);
        return measure_nodes(corner, deck, wave, edges, 1);
    };
    auto tdc = std::async(std::launch::async, tdc_part);
    auto ilfd = std::async(std::launch::async, ilfd_part);

    EdgeNoise result;
    auto tdc_nodes = tdc.get();
    result.sampler_detail = tdc_nodes.back();
    tdc_nodes.pop_back();
    result.nodes = tdc_nodes;
    const auto ilfd_nodes = ilfd.get();
    result.nodes.insert(result.nodes.end(), ilfd_nodes.begin(), ilfd_nodes.end());

    result.refbuf = block_sum(result.nodes, "refbuf");
    result.tdc_line = block_sum(result.nodes, "tdc line");
    result.sampler = result.sampler_detail.jitter();
    result.ilfd = block_sum(result.nodes, "ilfd");
    result.divider = block_sum(result.nodes, "tspc_div");
    result.seconds = seconds_since(start);
    return result;
}

std::string describe(const EdgeNoise& noise, int ilfd_code, bool nodes)
{
    auto fs = [](double seconds) {
        std::ostringstream text;
        text.precision(3);
        text << seconds * 1e15 << " fs";
        return text.str();
    };
    std::string text =
        "# edge noise, .noise at bias points along each edge with the path's nodes held at their transient voltages: "
        "the noise charge over each edge from a tenth of the way off its resting level to its crossing, over the "
        "node's current there, "
        "white and flicker from 10 kHz to 125 MHz\n";
    text += "# refbuf, r1 to ref: " + fs(noise.refbuf) + " rms\n";
    text += "# tdc line, s1 and a0 to a8 and b0 to b8 with a quarter of each line node's power: " + fs(noise.tdc_line) +
            " rms\n";
    text += "# tdc sampler at tap 8, input-referred over its integration and divided by the slope of a8 less b8: " +
            fs(noise.sampler) + " rms\n";
    text += "# ilfd at code " + std::to_string(ilfd_code) +
            " locked, n1, n2, ob and out only, because the injection sets its phase every cycle: " + fs(noise.ilfd) +
            " rms\n";
    text += "# tspc_div, clock buffer, div flop and output: " + fs(noise.divider) + " rms\n";
    text += "# dividers, refbuf and tdc together in power: " + fs(noise.total()) + " rms\n";
    if (nodes) {
        auto line = [&](const NodeNoise& node) {
            std::ostringstream row;
            row.precision(4);
            row << "#   " << node.block << " " << node.net << ": crossing " << node.crossing * 1e12 << " ps, "
                << node.current * 1e6 << " uA, white " << fs(node.white) << ", flicker " << fs(node.flicker)
                << ", weight " << node.weight << "\n";
            return row.str();
        };
        for (const auto& node : noise.nodes)
            text += line(node);
        text += line(noise.sampler_detail);
    }
    return text;
}

}
