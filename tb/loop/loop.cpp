#include "bench.hpp"
#include "dtc.hpp"
#include "model.hpp"
#include "tdc.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <ctime>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <regex>
#include <string>
#include <vector>

namespace {

using namespace bench;

// wall time of one stage, printed as a comment line when it ends
class StageTimer {
public:
    explicit StageTimer(std::string name) : name_(std::move(name)), start_(std::chrono::steady_clock::now()) {}
    ~StageTimer()
    {
        const std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start_;
        std::cout << ("# time " + name_ + ": " + number(elapsed.count()) + " s\n");
    }

private:
    std::string name_;
    std::chrono::steady_clock::time_point start_;
};

constexpr double reference_period = 4e-9;

// reset is clocked by four quick reference edges 0.5 ns apart, because every
// simulated nanosecond costs the same whether the DCO runs or not; the logic
// releases dco_en on the fourth, and the reference runs at 250 MHz from there
constexpr double first_reference_edge = 0.25e-9;
constexpr double reset_edge_spacing = 0.5e-9;
constexpr int enable_edge = 3;
constexpr double reset_release = 1.0e-9;
constexpr int divide_ratio = 32;
constexpr double phase_step = 30e-12;

// the first reference edge whose TDC sample reaches the filter; the wrapper holds
// the filter for START_CYCLES edges after dco_en rises
constexpr int start_cycles = 2;
constexpr int first_sample_edge = enable_edge + start_cycles;

// with the TDC dithered, in1 reads steadily only once the error is inside dT less the dither's
// span, so the flag comes about cycle 40 from a 30 ps step and the run leaves room to hold it
constexpr int settle_cycles = 80;
constexpr int transistor_cycles = 10;
constexpr int speed_cycles = 25000;
constexpr int lock_hold_cycles = 32;
// first guess of W for the coarse search; the bench measures W at the chosen band
constexpr double band_step_guess = 180.0;

// the gain per reference cycle K_fine / (step f f_ref) of one code measured at tt (K_fine 1.694 MHz,
// step 6.27 ps), for which the logic's KP_AT_16 and KI_AT_16 give 5 MHz and a damping of 1.1. every
// corner runs with the logic's own gains, so the loop's gain moves with the blocks' spread
constexpr double design_cycle_gain = 0.1351;
constexpr double loop_bandwidth = 5e6;
constexpr double loop_damping = 1.1;

// the behavioural div's edge lags the d_osc event by half the bridge's 15 ps ramp
constexpr double bridge_half_ramp = 7.5e-12;

// deck parts

double nominal_edge(int k)
{
    if (k <= enable_edge)
        return first_reference_edge + k * reset_edge_spacing;
    return first_reference_edge + enable_edge * reset_edge_spacing + (k - enable_edge) * reference_period;
}

// every edge from first_sample_edge on is moved by shift
std::vector<double> reference_edges(int count, double shift)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(nominal_edge(k) + (k >= first_sample_edge ? shift : 0.0));
    return edges;
}

// 30 ps edges, high for half a period
std::string reference_source(const std::vector<double>& edges, double vdd, double period = reference_period)
{
    const double edge = 30e-12;
    std::string text = "Vref_s ref_s 0 pwl(0 0";
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double high = (k < static_cast<std::size_t>(enable_edge) ? reset_edge_spacing : period) / 2;
        const double t = edges[k];
        text += "\n+ " + number(t - edge / 2) + " 0 " + number(t + edge / 2) + " " + number(vdd);
        text += " " + number(t + high - edge / 2) + " " + number(vdd) + " " + number(t + high + edge / 2) + " 0";
    }
    text += ")\nRref ref_s ref_in 100\n";
    return text;
}

// measured blocks at this corner

struct DcoPoint {
    int band;
    int fine;
    double frequency;
};

struct Presets {
    int band = 0;
    int fine = 0;
    int ilfd = 0;
    std::vector<double> table_codes;
    std::vector<double> table_frequencies;
    double band_step = NAN;
    double k_fine = 0.0;
    TdcFigures tdc;
};

// the divider is 227 transistors and the DCO's frequency does not see it through the
// ILFD, so the sweeps load the ILFD with the divider's measured clock input (0.23 fF)
std::string front_end(const Corner& corner, int band, int fine, int ilfd, bool run_dco, bool with_divider)
{
    std::string text = preamble(corner, "dco and ilfd with their loads", false, false);
    text += "Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dco_out vdd 0 dco\n";
    text += "Xilfd dco_out icode0 icode1 icode2 icode3 ilfd_out vdd 0 ilfd\n";
    if (with_divider)
        text += "Xdiv ilfd_out n0 n1 n2 n3 sync div divq_i divq_q vdd 0 tspc_div\n";
    else
        text += "Cdiv_clk ilfd_out 0 0.23f\n";
    text += "Xdcc dco_out dcc0 dcc1 dcc2 dcc3 dcc4 dcc_out vdd 0 dcc\n";
    text += "Cw_dco_out dco_out 0 {1f*wire}\nCw_ilfd_out ilfd_out 0 {1f*wire}\nCw_div div 0 {1f*wire}\n";
    text += "Cw_dcc_out dcc_out 0 {1f*wire}\n";
    text += code_sources("band", 5, band, corner.vdd) + code_sources("fine", 8, fine, corner.vdd);
    text += code_sources("icode", 4, ilfd, corner.vdd) + code_sources("n", 4, divide_ratio / 2 - 1, corner.vdd);
    text += code_sources("dcc", 5, 16, corner.vdd) + code_source("sync", 0.0);
    if (run_dco)
        text += "Ven en_s 0 pwl(0 0 50p 0 60p " + number(corner.vdd) + ")\nRen en_s en 1k\n";
    else
        text += code_source("en", 0.0);
    return text;
}

std::vector<DcoPoint> sweep_dco(const Corner& corner, const std::string& stem,
                                const std::vector<std::pair<int, int>>& codes)
{
    const double stop = 3e-9;
    std::string deck = front_end(corner, codes.front().first, codes.front().second, 8, true, false);
    deck += ".control\nset num_threads=1\n";
    for (std::size_t i = 0; i < codes.size(); ++i) {
        deck += alter_code("band", 5, codes[i].first, corner.vdd) + alter_code("fine", 8, codes[i].second, corner.vdd);
        deck += "tran 1p " + number(stop) + " 0 MAXSTEP uic\n";
        deck += "wrdata " + stem + "_" + std::to_string(i) + ".txt v(dco_out)\n";
    }
    deck += "echo loop_deck_done\n.endc\n.end\n";
    simulate(corner, stem, deck, 2e-12);

    std::vector<DcoPoint> points;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        meas::Waveform wave = waveform(corner, stem + "_" + std::to_string(i) + ".txt", stop);
        auto edges = meas::in_window(rising(wave, 0, corner.vdd / 2), {1.0e-9, stop});
        points.push_back({codes[i].first, codes[i].second, meas::measure_frequency(edges).frequency});
    }
    return points;
}

// the coarse search runs on the combined code W band + fine, with W guessed; the probes
// include both ends of the range, so a target outside them is outside the DCO's reach
int coarse_band(const Corner& corner, double target)
{
    std::vector<std::pair<int, int>> probes{{0, 0}};
    for (int band : {4, 14, 24})
        probes.push_back({band, 128});
    probes.push_back({31, 255});
    auto points = sweep_dco(corner, "dco_bands", probes);
    for (const auto& point : points)
        std::cout << ("# band " + std::to_string(point.band) + " fine " + std::to_string(point.fine) + ": " +
                      number(point.frequency / 1e9) + " GHz\n");

    double combined = -1;
    for (std::size_t i = 1; i < points.size(); ++i) {
        const double f0 = points[i - 1].frequency, f1 = points[i].frequency;
        if (!(f1 > f0))
            throw Miss("the band code is not monotonic");
        if (target >= f0 && target <= f1) {
            const double c0 = band_step_guess * points[i - 1].band + points[i - 1].fine;
            const double c1 = band_step_guess * points[i].band + points[i].fine;
            combined = c0 + (target - f0) / (f1 - f0) * (c1 - c0);
        }
    }
    if (combined < 0)
        throw Miss("the probed bands do not hold " + number(target / 1e9) + " GHz");
    return std::clamp(static_cast<int>(std::lround((combined - 128.0) / band_step_guess)), 0, 31);
}

// fine table at the band, the next band's bottom for W, and the preset fine code; a band
// whose fine range misses the target hands over to its neighbour, at most twice
void find_dco_presets(const Corner& corner, double target, Presets& presets)
{
    int band = coarse_band(corner, target);
    for (int attempt = 0; attempt < 3; ++attempt) {
        std::vector<std::pair<int, int>> table;
        for (int fine : {0, 64, 128, 192, 255})
            table.push_back({band, fine});
        if (band < 31)
            table.push_back({band + 1, 0});
        auto points = sweep_dco(corner, "dco_fine_" + std::to_string(band), table);
        for (const auto& point : points)
            std::cout << ("# band " + std::to_string(point.band) + " fine " + std::to_string(point.fine) + ": " +
                          number(point.frequency / 1e9) + " GHz\n");

        presets.band = band;
        presets.table_codes.clear();
        presets.table_frequencies.clear();
        for (std::size_t i = 0; i < 5; ++i) {
            presets.table_codes.push_back(points[i].fine);
            presets.table_frequencies.push_back(points[i].frequency);
        }
        const auto& f = presets.table_frequencies;
        for (std::size_t i = 1; i < f.size(); ++i)
            if (!(f[i] > f[i - 1]))
                throw Miss("the fine code is not monotonic at band " + std::to_string(band));

        if (target < f.front() && band > 0) {
            --band;
            continue;
        }
        if (target > f.back() && band < 31) {
            ++band;
            continue;
        }

        // W: the fine code of this band that meets the next band's bottom
        presets.band_step = NAN;
        if (points.size() > 5) {
            const double next = points[5].frequency;
            for (std::size_t i = 1; i < f.size(); ++i)
                if (next >= f[i - 1] && next <= f[i])
                    presets.band_step = presets.table_codes[i - 1] + (next - f[i - 1]) / (f[i] - f[i - 1]) *
                                                                     (presets.table_codes[i] - presets.table_codes[i - 1]);
        }

        for (std::size_t i = 1; i < f.size(); ++i) {
            if (target >= f[i - 1] && target <= f[i]) {
                const double c0 = presets.table_codes[i - 1], c1 = presets.table_codes[i];
                presets.fine = static_cast<int>(std::lround(c0 + (target - f[i - 1]) / (f[i] - f[i - 1]) * (c1 - c0)));
                presets.k_fine = (f[i] - f[i - 1]) / (c1 - c0);
                return;
            }
        }
        break;
    }
    throw Miss(number(target / 1e9) + " GHz is outside the fine range of band " + std::to_string(band) +
               " and its neighbours");
}

// gain per reference cycle of one fine code, and the gains that would give the target
// bandwidth and damping at this corner (continuous-time type-2 approximation)
struct LoopGain {
    double cycle_gain = 0.0;
    double ideal_kp = 0.0;
    double ideal_ki = 0.0;
};

LoopGain loop_gain(const Presets& presets, double frequency)
{
    LoopGain gain;
    gain.cycle_gain = presets.k_fine * reference_period / (presets.tdc.step * frequency);
    const double z2 = 1 + 2 * loop_damping * loop_damping;
    const double natural = 2 * M_PI * loop_bandwidth * reference_period / std::sqrt(z2 + std::sqrt(z2 * z2 + 1));
    gain.ideal_kp = 2 * loop_damping * natural / gain.cycle_gain * 256;
    gain.ideal_ki = natural * natural / gain.cycle_gain * 256;
    return gain;
}

double table_frequency(const Presets& presets, double code)
{
    const auto& c = presets.table_codes;
    const auto& f = presets.table_frequencies;
    for (std::size_t i = 1; i < c.size(); ++i)
        if (code <= c[i])
            return f[i - 1] + (code - c[i - 1]) / (c[i] - c[i - 1]) * (f[i] - f[i - 1]);
    return f.back();
}

// the SAR's criterion: a binary search for the free-running frequency nearest half the
// target with the DCO stopped, then the neighbour. a stopped DCO holds its output, so its
// codes do not matter and the search runs beside the DCO's
double ilfd_free_running(const Corner& corner, int code)
{
    const double stop = 3e-9;
    const std::string stem = "ilfd_free_" + std::to_string(code);
    std::string deck = front_end(corner, 0, 0, code, false, false);
    deck += ".control\nset num_threads=1\ntran 1p " + number(stop) + " 0 MAXSTEP uic\n";
    deck += "wrdata " + stem + ".txt v(ilfd_out)\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, stem, deck, 2e-12);
    meas::Waveform wave = waveform(corner, stem + ".txt", stop);
    auto edges = meas::in_window(rising(wave, 0, corner.vdd / 2), {1.0e-9, stop});
    const double frequency = meas::measure_frequency(edges).frequency;
    std::cout << ("# ilfd code " + std::to_string(code) + " free-running: " + number(frequency / 1e9) + " GHz\n");
    return frequency;
}

int choose_ilfd_code(const Corner& corner, double target)
{
    std::map<int, double> measured;
    auto free_running = [&](int code) {
        if (!measured.count(code))
            measured[code] = ilfd_free_running(corner, code);
        return measured[code];
    };
    int code = 0;
    for (int bit = 3; bit >= 0; --bit)
        if (free_running(code | (1 << bit)) <= target / 2)
            code |= 1 << bit;
    if (code < 15 && std::fabs(free_running(code + 1) - target / 2) < std::fabs(free_running(code) - target / 2))
        return code + 1;
    return code;
}

// the chosen code must divide the running DCO at the preset by 2
void check_ilfd_divides(const Corner& corner, const Presets& presets)
{
    const double lock_stop = 5e-9;
    std::string check = front_end(corner, presets.band, presets.fine, presets.ilfd, true, true);
    check += ".control\nset num_threads=1\ntran 1p " + number(lock_stop) + " 0 MAXSTEP uic\n";
    check += "wrdata ilfd_lock.txt v(dco_out) v(ilfd_out)\necho loop_deck_done\n.endc\n.end\n";
    simulate(corner, "ilfd_lock", check, 2e-12);
    meas::Waveform wave = waveform(corner, "ilfd_lock.txt", lock_stop);
    const meas::Window window{3.0e-9, lock_stop};
    auto dco_edges = rising(wave, 0, corner.vdd / 2);
    auto ilfd_edges = meas::in_window(rising(wave, 1, corner.vdd / 2), window);
    auto counts = meas::cycle_counts(ilfd_edges, dco_edges);
    if (counts.empty())
        throw Failure("the ILFD output has no whole cycle in the lock check");
    const bool divides = *std::min_element(counts.begin(), counts.end()) == 2 &&
                         *std::max_element(counts.begin(), counts.end()) == 2;
    std::cout << ("# ilfd code " + std::to_string(presets.ilfd) + ": " + std::to_string(counts.size()) +
                  " output cycles, DCO cycles in each from " +
                  std::to_string(*std::min_element(counts.begin(), counts.end())) + " to " +
                  std::to_string(*std::max_element(counts.begin(), counts.end())) + "\n");
    if (!divides)
        throw Miss("the ILFD at code " + std::to_string(presets.ilfd) + " does not divide the DCO by 2");
}

// logic through d_cosim, built for this corner's presets

// every rtl source goes in, and each setting is passed only if the wrapper has that parameter,
// so that the bench builds the wrapper with held presets and the one around hcg_ctrl alike
std::string build_logic(const Corner& corner, const Presets& presets)
{
    const std::string dir = corner.dir + "/logic";
    const std::string wrapper = read_file(corner.root + "/rtl/hcg_cosim.sv");
    auto has = [&](const std::string& name) {
        return std::regex_search(wrapper, std::regex("parameter\\s+(\\w+\\s+)?" + name + "\\b"));
    };

    const int band_step = std::isnan(presets.band_step) ? static_cast<int>(band_step_guess)
                                                        : static_cast<int>(std::lround(presets.band_step));
    const std::vector<std::pair<std::string, int>> settings{
        {"BAND_PRESET", presets.band},    {"FINE_PRESET", presets.fine},
        {"ILFD_PRESET", presets.ilfd},    {"N_PRESET", divide_ratio / 2 - 1},
        {"N2_RESET", divide_ratio / 2},
        {"START_CYCLES", start_cycles},   {"TRACK_AT_RESET", 1},
        {"BAND_STEP", band_step}};

    std::string command = "rm -rf '" + dir + "' && mkdir -p '" + dir + "/src'";
    command += " && for file in '" + corner.root + "'/rtl/*.sv; do cp \"$file\" '" + dir +
               "/src/'$(basename \"$file\" .sv).v; done";
    command += " && cd '" + dir + "' && ngspice -- vlnggen --build-jobs 1 --top-module hcg_cosim";
    for (const auto& [name, value] : settings)
        if (has(name)) {
            command += " -G" + name + "=" + std::to_string(value);
            std::cout << "# logic " << name << " = " << value << "\n";
        }
    command += " src/hcg_cosim.v $(ls src/*.v | grep -v '/hcg_cosim.v$') > vlnggen.log 2>&1";
    run(command);
    const std::string library = dir + "/hcg_cosim.so";
    if (!std::ifstream(library))
        throw Failure("vlnggen did not build the logic, see logic/vlnggen.log");

    // logic_instance lists the output vectors in this order
    const auto order = cosim_outputs(read_file(dir + "/hcg_cosim_obj_dir/outputs.h"));
    if (order != std::vector<std::string>{"dtc_out,15,0", "dout,31,0"})
        throw Failure("the logic's outputs.h lists its output vectors as " + order.front() + " ... " + order.back() +
                      ", not dtc_out,15,0 then dout,31,0");
    return library;
}

// the DTC's code lines as the decks write them, least significant first
std::string dtc_lines()
{
    std::string text;
    for (int k = 0; k < dtc_bits; ++k)
        text += " v(dtc" + std::to_string(k) + ")";
    return text;
}

// which logic outputs reach analog nets: none (the behavioural probe), the DTC's code lines
// alone (the settling run), or every code line of the whole transistor deck
enum class LogicDrive { none, dtc, all };

// analog to logic, the logic, and its fine and lock outputs back to analog
std::string logic_instance(const std::string& library, double vdd, LogicDrive drive)
{
    const bool transistors = drive == LogicDrive::all;
    std::string text;
    text += "Vrst_s rst_s 0 pwl(0 0 " + number(reset_release) + " 0 " + number(reset_release + 20e-12) + " " +
            number(vdd) + ")\n";
    text += "Vlow low_s 0 dc 0\n";
    text += "abridge [ref rst_s";
    for (int k = 0; k < 16; ++k)
        text += " q" + std::to_string(k);
    text += " in1 in2";
    text += transistors ? " cmp_q divq_i divq_q" : " low_s low_s low_s";
    text += "]\n+ [d_ref d_rst";
    for (int k = 0; k < 16; ++k)
        text += " d_q" + std::to_string(k);
    text += " d_in1 d_in2 d_cmp d_divq_i d_divq_q] tobits\n";
    text += ".model tobits adc_bridge(in_low=" + number(0.45 * vdd) + " in_high=" + number(0.55 * vdd) +
            " rise_delay=1p fall_delay=1p)\n";

    // d_cosim lists each vector from its most significant bit
    // outputs in the order of vlnggen's outputs.h: dtc_out, whose bits 15 to 10 are spare, then dout
    text += "alogic [d_divq_q d_divq_i d_cmp d_in2 d_in1";
    for (int k = 15; k >= 0; --k)
        text += " d_q" + std::to_string(k);
    text += " d_rst d_ref]\n+ [";
    for (int k = 15; k >= dtc_bits; --k)
        text += "d_spare" + std::to_string(k) + " ";
    for (int k = dtc_bits - 1; k >= 0; --k)
        text += "d_dtc" + std::to_string(k) + " ";
    text += "\n+ d_lock d_chop d_det_rst d_cmp_clk d_dcc4 d_dcc3 d_dcc2 d_dcc1 d_dcc0 d_en d_sync";
    text += " d_n3 d_n2 d_n1 d_n0 d_icode3 d_icode2 d_icode1 d_icode0 d_band4 d_band3 d_band2 d_band1 d_band0";
    for (int k = 7; k >= 0; --k)
        text += " d_fine" + std::to_string(k);
    text += "] logic\n";
    text += ".model logic d_cosim(simulation=\"" + library + "\" delay=10p)\n";

    text += "aread [d_lock";
    for (int k = 0; k < 8; ++k)
        text += " d_fine" + std::to_string(k);
    text += "] [lock_a";
    for (int k = 0; k < 8; ++k)
        text += " fine_a" + std::to_string(k);
    text += "] readback\n.model readback dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)\n";
    text += "Rlock_a lock_a 0 1meg\n";
    for (int k = 0; k < 8; ++k)
        text += "Rfine_a" + std::to_string(k) + " fine_a" + std::to_string(k) + " 0 1meg\n";
    text += "Bfine fine_code 0 v=";
    for (int k = 0; k < 8; ++k)
        text += (k ? "+" : "") + std::to_string(1 << k) + "*v(fine_a" + std::to_string(k) + ")";
    text += "\n";

    // logic outputs reach the blocks through the bridge and a 1 kOhm source
    std::vector<std::string> nets;
    if (transistors)
        nets = {"fine0", "fine1", "fine2", "fine3", "fine4", "fine5", "fine6", "fine7", "band0", "band1", "band2",
                "band3", "band4", "icode0", "icode1", "icode2", "icode3", "n0", "n1", "n2", "n3", "sync", "en",
                "dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "cmp_clk", "det_rst", "det_chop"};
    if (drive != LogicDrive::none)
        for (int k = 0; k < dtc_bits; ++k)
            nets.push_back("dtc" + std::to_string(k));
    if (!nets.empty()) {
        text += "adrive [";
        for (const auto& net : nets)
            text += " d_" + net;
        text += "]\n+ [";
        for (const auto& net : nets)
            text += " " + net + "_s";
        text += "] codes\n.model codes dac_bridge(out_low=0 out_high=" + number(vdd) + " t_rise=20p t_fall=20p)\n";
        for (const auto& net : nets)
            text += "R" + net + " " + net + "_s " + net + " 1k\nCw_" + net + " " + net + " 0 {1f*wire}\n";
    }
    return text;
}

// first div rising edge after the filter's first sample is placed phase_step late
double reference_shift(const std::vector<double>& div_edges, double div_period, double setpoint)
{
    if (div_edges.empty())
        throw Failure("no div edge before the filter starts");
    const double nominal = nominal_edge(first_sample_edge);
    const double wanted = div_edges.back() + setpoint - phase_step;
    double shift = std::fmod(wanted - nominal, div_period);
    if (shift < 0)
        shift += div_period;
    return shift;
}

// the behavioural-only form (no refbuf, tdc or ld_window, the logic's inputs held low) is
// the probe that finds the d_osc's phase; it costs seconds
std::string settle_deck(const Corner& corner, const Presets& presets, const std::string& library, double shift,
                        double init_phase, int cycles, const std::string& data, bool behavioural_only = false)
{
    const auto edges = reference_edges(first_sample_edge + cycles + 1, shift);
    const double stop = behavioural_only ? nominal_edge(first_sample_edge) - 0.5e-9 : edges.back();
    std::string deck = preamble(corner, "settling run, behavioural DCO and dividers", false);
    deck += tdc_options();
    deck += reference_source(edges, corner.vdd);
    if (behavioural_only) {
        deck += "Rref_tie ref_in ref 1\n";
        for (int k = 0; k < 16; ++k)
            deck += "Rq_tie" + std::to_string(k) + " q" + std::to_string(k) + " 0 1\n";
        deck += "Rin1_tie in1 0 1\nRin2_tie in2 0 1\n";
    } else {
        deck += phase_detector(corner, true);
    }
    deck += logic_instance(library, corner.vdd, behavioural_only ? LogicDrive::none : LogicDrive::dtc);

    // DCO from its measured fine table at the preset band, with the ILFD and the divider
    // folded in as an exact divide by 32, so the oscillator's events come at the div rate
    deck += "aosc fine_code div_d dco_divided\n.model dco_divided d_osc(cntl_array=[";
    for (double c : presets.table_codes)
        deck += " " + number(c);
    deck += "] freq_array=[";
    for (double f : presets.table_frequencies)
        deck += " " + number(f / divide_ratio);
    deck += "] duty_cycle=0.5 init_phase=" + number(init_phase) + " rise_delay=1e-13 fall_delay=1e-13)\n";
    deck += "adiv [div_d] [div_s] todiv\n.model todiv dac_bridge(out_low=0 out_high=" + number(corner.vdd) +
            " t_rise=15p t_fall=15p)\n";
    if (behavioural_only)
        deck += "Rdiv_s div_s 0 1meg\n";
    else
        deck += "Xdrv1 div_s div_b vbench 0 bench_inv\nXdrv2 div_b div vbench 0 bench_inv\n";

    deck += ".control\nset num_threads=1\ntran 1p " + number(stop) + " 0 MAXSTEP uic\n";
    deck += "wrdata " + data + " v(ref_in) v(" + std::string(behavioural_only ? "div_s" : "div") +
            ") v(lock_a) v(fine_code)" + (behavioural_only ? "" : dtc_lines()) + "\necho loop_deck_done\n.endc\n.end\n";
    return deck;
}

// the d_osc's init_phase moves its edges earlier by that fraction of its period, so that div
// reaches the first sampled reference edge phase_step late
double settle_phase(const Corner& corner, Presets& presets, const std::string& library, double shift,
                    const std::shared_future<TdcFigures>& tdc)
{
    const double probe_stop = nominal_edge(first_sample_edge) - 0.5e-9;
    simulate(corner, "settle_probe", settle_deck(corner, presets, library, shift, 0.0, 0, "settle_probe.txt", true));
    meas::Waveform wave = waveform(corner, "settle_probe.txt", probe_stop);
    auto div_edges = rising(wave, 1, corner.vdd / 2);
    if (div_edges.empty())
        throw Failure("settling probe: no div edge before the filter starts");
    presets.tdc = tdc.get();

    const double period = divide_ratio / table_frequency(presets, presets.fine);
    const double target = nominal_edge(first_sample_edge) + shift - presets.tdc.setpoint + phase_step;
    double advance = std::fmod(div_edges.back() + presets.tdc.drive_delay - target, period);
    if (advance < 0)
        advance += period;
    return 360.0 * advance / period;
}

// the DTC codes at the reference edges of a run, read on its code lines
struct CodeRange {
    int least = 0;
    int largest = 0;
    int distinct = 0;
    int edges = 0;
};

CodeRange dtc_codes_seen(const meas::Waveform& wave, int first_line, const std::vector<double>& edges, double vdd)
{
    std::vector<int> codes;
    for (double at : edges)
        codes.push_back(code_at(wave, first_line, dtc_bits, at, vdd));
    if (codes.empty())
        throw Failure("no reference edge to read the DTC code at");
    CodeRange range;
    range.least = *std::min_element(codes.begin(), codes.end());
    range.largest = *std::max_element(codes.begin(), codes.end());
    std::sort(codes.begin(), codes.end());
    range.distinct = static_cast<int>(std::unique(codes.begin(), codes.end()) - codes.begin());
    range.edges = static_cast<int>(edges.size());
    return range;
}

std::string describe(const CodeRange& range, const std::string& run)
{
    return "# " + run + ": DTC codes " + std::to_string(range.least) + " to " + std::to_string(range.largest) + ", " +
           std::to_string(range.distinct) + " distinct over " + std::to_string(range.edges) + " reference edges\n";
}

struct SettleResult {
    int locked = 0;
    double lock_cycle = -1;
    double held_cycles = 0;
    double start_error = 0;
    double final_error = 0;
    CodeRange codes;
};

// the presets are the run's own copy, which takes the TDC figures once they are measured
SettleResult settling_run(const Corner& corner, Presets presets, const std::string& library, double shift,
                          const std::shared_future<TdcFigures>& tdc)
{
    const double init_phase = settle_phase(corner, presets, library, shift, tdc);
    std::cout << ("# settling run: d_osc init_phase " + number(init_phase) + " degrees\n");
    const auto edges = reference_edges(first_sample_edge + settle_cycles + 1, shift);
    // a sampler left metastable by an edge on a threshold stopped the run at 10 ps after
    // 224 ns, and 5 ps costs about the same here, because the edges set the steps
    simulate(corner, "settle", settle_deck(corner, presets, library, shift, init_phase, settle_cycles, "settle.txt"),
             5e-12);
    meas::Waveform wave = waveform(corner, "settle.txt", edges.back());

    SettleResult result;
    auto lock_edges = meas::crossings(wave.time, wave.signals.at(2), 0.5);
    const double start = edges[first_sample_edge];
    for (const auto& crossing : lock_edges) {
        if (crossing.rising && result.lock_cycle < 0)
            result.lock_cycle = (crossing.time - start) / reference_period;
        if (!crossing.rising && result.lock_cycle >= 0)
            result.lock_cycle = -2;
    }
    if (result.lock_cycle >= 0) {
        result.held_cycles = (edges.back() - start) / reference_period - result.lock_cycle;
        result.locked = result.held_cycles >= lock_hold_cycles ? 1 : 0;
    }
    auto errors = meas::phase_errors(meas::in_window(rising(wave, 0, corner.vdd / 2), {start - 1e-10, edges.back()}),
                                     rising(wave, 1, corner.vdd / 2));
    if (errors.empty())
        throw Failure("settling run: no phase error could be measured");
    const double setpoint = presets.tdc.setpoint;
    result.start_error = errors.front() - setpoint;
    result.final_error = errors.back() - setpoint;
    const auto sampled = meas::in_window(rising(wave, 0, corner.vdd / 2), {start - 1e-10, edges.back() - 1e-10});
    result.codes = dtc_codes_seen(wave, 4, sampled, corner.vdd);
    std::string lines = describe(result.codes, "settling run");
    for (std::size_t k = 0; k < errors.size(); k += 8)
        lines += "# settle cycle " + std::to_string(k) + ": phase error " + number((errors[k] - setpoint) * 1e12) + " ps\n";
    std::cout << lines;
    return result;
}

struct TransistorResult {
    double cpu_s = 0;
    double simulated_s = 0;
    int correct = 0;
    int count_min = 0;
    int count_max = 0;
    int sign_right = 0;
    double error_start = 0;
    double error_end = 0;
    double spur_dbc = 0;
    double power_mw = 0;
    double dco_at_preset = 0;
    std::vector<double> errors;
    CodeRange codes;
};

// ngspice's own rusage figures are wall times, so the deck reads its process's user and system
// time from /proc through this script, which walks up from its shell to ngspice
const char* const ngspice_cpu_script =
    "pid=$$\n"
    "while [ \"$pid\" -gt 1 ] && [ \"$(cat /proc/$pid/comm)\" != ngspice ]; do\n"
    "    pid=$(cut -d ' ' -f 4 /proc/$pid/stat)\n"
    "done\n"
    "[ \"$pid\" -gt 1 ] || exit 1\n"
    "awk -v tick=\"$(getconf CLK_TCK)\" '{ print ($14 + $15) / tick }' /proc/$pid/stat > \"$1\"\n";

// CPU seconds of the ngspice process up to the end of its analysis
double ngspice_cpu(const Corner& corner, const std::string& file)
{
    std::ifstream in(corner.dir + "/" + file);
    double seconds = NAN;
    if (!(in >> seconds) || !(seconds > 0))
        throw Failure(file + " holds no CPU time of the ngspice run");
    return seconds;
}

int time_points(const Corner& corner, const std::string& log)
{
    std::smatch match;
    const std::string text = read_file(corner.dir + "/" + log);
    if (!std::regex_search(text, match, std::regex("Transient timepoints = ([0-9]+)")))
        throw Failure(log + " gives no count of time points");
    return std::stoi(match[1]);
}

std::string transistor_deck(const Corner& corner, const std::string& library, double shift, int cycles, double stop,
                            const std::string& data, const std::string& cpu)
{
    const auto edges = reference_edges(first_sample_edge + cycles + 1, shift);
    std::string deck = preamble(corner, "closed loop on transistors", true, false);
    deck += reference_source(edges, corner.vdd);
    deck += "Xpll ref_in ref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 band0 band1 band2 band3 band4\n";
    deck += "+ icode0 icode1 icode2 icode3 n0 n1 n2 n3 sync en dcc0 dcc1 dcc2 dcc3 dcc4 cmp_clk det_rst det_chop\n";
    deck += "+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9\n";
    deck += "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 in1 in2 cmp_q div divq_i divq_q dco_out spine\n";
    deck += "+ vdd 0 henclockgen\n";

    // spine load: 50 fF of wire and the input of a BUFx16f, drawn as its input inverter
    deck += "Cspine spine 0 {50f*wire}\n";
    deck += "Nspine_p spine_y spine vbench vbench pmos_rvt l=20n nfin=6\nNspine_n spine_y spine 0 0 nmos_rvt l=20n nfin=6\n";
    deck += logic_instance(library, corner.vdd, LogicDrive::all);
    deck += ".control\nset num_threads=1\ntran 1p " + number(stop) + " 0 MAXSTEP uic\n";
    deck += "wrdata " + data + " v(ref_in) v(div) v(dco_out) v(spine) i(Vsupply) v(fine_code) v(lock_a)" +
            dtc_lines() + "\n";
    deck += "rusage tranpoints\nshell sh ngspice_cpu.sh " + cpu + "\n";
    deck += "echo loop_deck_done\n.endc\n.end\n";
    return deck;
}

// the placement pass: the whole deck starts while the filter holds its preset, and its div
// edges place the reference of the transistor run
double place_reference(const Corner& corner, Presets& presets, const std::string& library,
                       const std::shared_future<TdcFigures>& tdc)
{
    const double probe_stop = nominal_edge(first_sample_edge) - 0.5e-9;
    simulate(corner, "transistor_probe",
             transistor_deck(corner, library, 0.0, 0, probe_stop, "transistor_probe.txt", "transistor_probe_cpu.txt"),
             2e-12);
    std::cout << ("# placement pass: " + number(ngspice_cpu(corner, "transistor_probe_cpu.txt")) + " s of CPU, " +
                  std::to_string(time_points(corner, "transistor_probe.log")) + " time points\n");
    meas::Waveform wave = waveform(corner, "transistor_probe.txt", probe_stop);
    const double settle_from = probe_stop - 3e-9;
    auto dco_edges = meas::in_window(rising(wave, 2, corner.vdd / 2), {settle_from, probe_stop});
    const double f0 = meas::measure_frequency(dco_edges).frequency;
    auto div_edges = meas::in_window(rising(wave, 1, corner.vdd / 2), {0.0, probe_stop});
    std::cout << ("# transistor start-up: DCO at " + number(f0 / 1e9) + " GHz, " + std::to_string(div_edges.size()) +
                  " div edges\n");
    presets.tdc = tdc.get();
    return reference_shift(div_edges, divide_ratio / f0, presets.tdc.setpoint);
}

TransistorResult transistor_run(const Corner& corner, const Presets& presets, const std::string& library,
                                double shift)
{
    const auto edges = reference_edges(first_sample_edge + transistor_cycles + 1, shift);
    const double stop = edges.back() + 0.5e-9;
    simulate(corner, "transistor",
             transistor_deck(corner, library, shift, transistor_cycles, stop, "transistor.txt", "transistor_cpu.txt"),
             2e-12);
    meas::Waveform wave = waveform(corner, "transistor.txt", stop);

    TransistorResult result;
    result.cpu_s = ngspice_cpu(corner, "transistor_cpu.txt");
    result.simulated_s = stop;
    const int points = time_points(corner, "transistor.log");
    std::cout << ("# transistor run: " + number(result.cpu_s) + " s of CPU for " + number(stop * 1e9) + " ns, " +
                  std::to_string(points) + " time points, " + number(1e3 * result.cpu_s / points) +
                  " ms a time point\n");
    const double start = edges[first_sample_edge];
    const double end = edges.back();
    auto ref_rising = meas::in_window(rising(wave, 0, corner.vdd / 2), {start - 1e-10, end + 1e-10});
    auto div_rising = rising(wave, 1, corner.vdd / 2);
    auto dco_rising = rising(wave, 2, corner.vdd / 2);

    // DCO cycles in every divided cycle of the run
    auto div_in_run = meas::in_window(div_rising, {start - reference_period, end});
    auto counts = meas::cycle_counts(div_in_run, dco_rising);
    if (counts.size() < static_cast<std::size_t>(transistor_cycles))
        throw Failure("transistor run: only " + std::to_string(counts.size()) + " divided cycles");
    result.count_min = *std::min_element(counts.begin(), counts.end());
    result.count_max = *std::max_element(counts.begin(), counts.end());

    auto errors = meas::phase_errors(ref_rising, div_rising);
    const double setpoint = presets.tdc.setpoint;
    for (double error : errors)
        result.errors.push_back(error - setpoint);
    result.error_start = errors.front() - setpoint;
    result.error_end = errors.back() - setpoint;
    result.codes = dtc_codes_seen(wave, 7, ref_rising, corner.vdd);
    std::string lines = describe(result.codes, "transistor run");
    for (std::size_t k = 0; k < errors.size(); ++k)
        lines += "# transistor cycle " + std::to_string(k) + ": phase error " + number((errors[k] - setpoint) * 1e12) +
                 " ps\n";
    std::cout << lines;

    const auto& fine = wave.signals.at(5);
    auto fine_at = [&](double t) {
        const auto row = std::lower_bound(wave.time.begin(), wave.time.end(), t) - wave.time.begin();
        return fine.at(std::min<std::size_t>(row, fine.size() - 1));
    };

    // DCO at the held preset, from the reference edge before the first sample to the first code
    const meas::Window held{edges[first_sample_edge - 1], start + 0.5e-9};
    for (std::size_t row = 0; row < wave.time.size(); ++row)
        if (wave.time[row] >= held.start && wave.time[row] <= held.stop &&
            std::fabs(fine[row] - presets.fine) > 0.5)
            throw Failure("transistor run: the fine code leaves its preset before the first sample");
    result.dco_at_preset = meas::measure_frequency(meas::in_window(dco_rising, held)).frequency;

    // the first code after the held preset must move against the error
    const double before = fine_at(start + 0.5e-9);
    const double after = fine_at(start + reference_period + 0.5e-9);
    std::cout << ("# fine code " + number(before) + " then " + number(after) + "\n");
    result.sign_right = (after - before) * (-result.error_start) > 0 ? 1 : 0;

    const bool counts_right = result.count_min == divide_ratio && result.count_max == divide_ratio;
    const bool shrinking = std::fabs(result.error_end) < std::fabs(result.error_start);
    result.correct = counts_right && result.sign_right && shrinking ? 1 : 0;

    const meas::Window locked{start + 2 * reference_period, end};
    meas::SpurOptions options;
    options.reference_frequency = 1.0 / reference_period;
    result.spur_dbc = meas::spur_from_waveform(wave.time, wave.signals.at(3), corner.vdd / 2, locked, options).worst_dbc;
    result.power_mw = 1e3 * meas::average_power(wave.time, corner.vdd, wave.signals.at(4), locked);
    return result;
}


}

struct StepComparison {
    double error_percent = 0;
    double model_cpu_s = 0;
    double model_simulated_s = 0;
};

double thread_cpu_seconds()
{
    timespec now{};
    clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
    return now.tv_sec + 1e-9 * now.tv_nsec;
}

// the model from the same presets and the same start lateness, against the transistor
// run's error at each reference edge from the first sample on, in percent of the 30 ps step
StepComparison compare_step(const Corner& corner, const Presets& presets, const TransistorResult& tran,
                            const std::shared_future<DtcFigures>& dtc)
{
    const int band_step = std::isnan(presets.band_step) ? static_cast<int>(band_step_guess)
                                                        : static_cast<int>(std::lround(presets.band_step));
    std::string lines;

    // the fine table comes from a deck of the DCO and its loads alone, and the ring's simulated
    // frequency moves by up to 0.07 % with the deck and its step, so the table is scaled to the run's
    // own DCO at the preset; otherwise the offset adds a phase ramp of up to 3 ps a cycle
    const double scale = tran.dco_at_preset / table_frequency(presets, presets.fine);
    std::vector<double> frequencies;
    for (double f : presets.table_frequencies)
        frequencies.push_back(f * scale);
    lines += "# model table scaled by " + number(scale) + " to the transistor run's DCO at fine " +
             std::to_string(presets.fine) + " (" + number(tran.dco_at_preset / 1e9) + " GHz, " +
             number((scale - 1) * table_frequency(presets, presets.fine) / 1e6) + " MHz above the table)\n";

    const model::Blocks blocks = model::one_band_blocks(
        presets.band, presets.table_codes, frequencies, band_step, presets.tdc.step, presets.tdc.setpoint,
        presets.tdc.window_centre, presets.tdc.dt, presets.tdc.dt2, dtc.get().delay);
    model::Presets start;
    start.n2 = divide_ratio / 2;
    start.band = presets.band;
    start.fine = presets.fine;
    start.ilfd_code = presets.ilfd;
    start.gains = {wrapper_default(corner, "KP_AT_16"), wrapper_default(corner, "KI_AT_16")};

    // the step response runs on for 100 us so that loading the logic (about 2 ms) does not set
    // its CPU time a microsecond; only its first cycles are compared. the logic's build is a
    // child process and stays out of this thread's time
    StepComparison comparison;
    const double cpu_start = thread_cpu_seconds();
    const auto predicted = model::phase_step_response(blocks, start, speed_cycles, -tran.errors.front(),
                                                      corner.dir + "/model_logic", corner.root);
    comparison.model_cpu_s = thread_cpu_seconds() - cpu_start;
    comparison.model_simulated_s = predicted.size() * reference_period;

    double worst = 0;
    for (std::size_t k = 0; k < tran.errors.size() && k < predicted.size(); ++k) {
        lines += "# step response cycle " + std::to_string(k) + ": transistors " + number(tran.errors[k] * 1e12) +
                 " ps, model " + number(predicted[k] * 1e12) + " ps\n";
        worst = std::max(worst, std::fabs(predicted[k] - tran.errors[k]));
    }
    if (predicted.size() < tran.errors.size())
        throw Failure("the model's step response is shorter than the transistor run");
    std::cout << lines;
    comparison.error_percent = 100.0 * worst / phase_step;
    return comparison;
}

int main()
{
    const CpuReport cpu;
    claim_cores_first();
    try {
        const Corner corner = read_corner();
        write_spiceinit(corner);
        write_file(corner.dir + "/ngspice_cpu.sh", ngspice_cpu_script);
        const double target = divide_ratio / reference_period;

        // figure lines go out in one write at the end, so that no comment line of a thread
        // still running can split one
        std::string figures;
        auto figure = [&](const std::string& name, double value) { figures += name + " = " + number(value) + "\n"; };

        // neither the TDC nor the stopped ILFD depends on the DCO, so both are measured
        // alongside the DCO search, one thread each
        Presets presets;
        std::shared_future<TdcFigures> tdc = std::async(std::launch::async, [&] {
                                                 StageTimer timer("tdc measurement");
                                                 return measure_tdc(corner);
                                             }).share();
        auto ilfd_code = std::async(std::launch::async, [&] {
            StageTimer timer("ilfd search");
            return choose_ilfd_code(corner, target);
        });

        // the model's DTC curve, measured here because benches share no results. its noise is
        // left out, because the step response runs with no random source
        std::shared_future<DtcFigures> dtc = std::async(std::launch::async, [&] {
                                                 StageTimer timer("dtc curve");
                                                 return measure_dtc_curve(corner, "dtc", nullptr);
                                             }).share();

        // a block that cannot reach the target is a design figure, not a failed simulation
        try {
            StageTimer timer("dco search");
            find_dco_presets(corner, target, presets);
        } catch (const Miss& miss) {
            tdc.wait();
            dtc.wait();
            ilfd_code.wait();
            figure("dco_reaches_target", 0);
            std::cout << ("# " + std::string(miss.what()) + "\n" + figures);
            return 0;
        }
        figure("dco_reaches_target", 1);
        presets.ilfd = ilfd_code.get();

        // the lock check and the logic build both need only the presets
        std::shared_future<void> divides = std::async(std::launch::async, [&] {
                                               StageTimer timer("ilfd lock check");
                                               check_ilfd_divides(corner, presets);
                                           }).share();
        std::string library;
        {
            StageTimer timer("logic build");
            library = build_logic(corner, presets);
        }

        // the placement pass starts beside the lock check, and the transistor run waits for that
        // check and the TDC's set point only once the placement exists
        auto transistors = std::async(std::launch::async, [&, own = presets, divides, tdc]() mutable {
            double shift = 0;
            {
                StageTimer timer("placement pass");
                shift = place_reference(corner, own, library, tdc);
            }
            divides.get();
            TransistorResult tran;
            {
                StageTimer timer("transistor run");
                tran = transistor_run(corner, own, library, shift);
            }
            StageTimer timer("model step response");
            return std::make_pair(tran, compare_step(corner, own, tran, dtc));
        });

        try {
            divides.get();
        } catch (const Miss& miss) {
            tdc.wait();
            dtc.wait();
            transistors.wait();
            figure("ilfd_divides", 0);
            std::cout << ("# " + std::string(miss.what()) + "\n" + figures);
            return 0;
        }
        figure("ilfd_divides", 1);

        // the settling run places its own reference from a behavioural probe and takes the TDC
        // figures on its own copy of the presets when it needs them
        auto settling = std::async(std::launch::async, [&, own = presets] {
            StageTimer timer("settling run");
            return settling_run(corner, own, library, 0.0, tdc);
        });

        presets.tdc = tdc.get();
        const LoopGain gain = loop_gain(presets, target);
        figure("preset_band", presets.band);
        figure("preset_fine", presets.fine);
        figure("preset_ilfd", presets.ilfd);
        if (!std::isnan(presets.band_step))
            figure("band_step_codes", presets.band_step);
        else
            std::cout << ("# W not measured: the next band's bottom is outside band " + std::to_string(presets.band) +
                          "\n");
        figure("k_fine_mhz", presets.k_fine / 1e6);
        figure("tdc_setpoint_ps", presets.tdc.setpoint * 1e12);
        figure("tdc_step_ps", presets.tdc.step * 1e12);
        figure("window_centre_ps", (presets.tdc.window_centre - presets.tdc.setpoint) * 1e12);
        figure("window_dt_ps", presets.tdc.dt * 1e12);
        figure("window_dt2_ps", presets.tdc.dt2 * 1e12);
        figure("loop_gain_relative", gain.cycle_gain / design_cycle_gain);
        const int code = dtc_integer_code(corner);
        const DtcFigures& curve = dtc.get();
        figure("dtc_integer_code", code);
        figure("dtc_lsb_ps", curve.lsb * 1e12);
        figure("dtc_range_ps", curve.range * 1e12);
        figure("dtc_monotonic", curve.monotonic ? 1 : 0);
        figure("dtc_ratio", curve.lsb / presets.tdc.step);
        std::cout << describe(curve);
        std::cout << ("# dtc delay at code " + std::to_string(code) + ": " + number(curve.delay.at(code) * 1e12) +
                      " ps from ref_in\n");
        std::cout << ("# gains " + std::to_string(wrapper_default(corner, "KP_AT_16")) + " and " +
                      std::to_string(wrapper_default(corner, "KI_AT_16")) + "; " + number(gain.ideal_kp) + " and " +
                      number(gain.ideal_ki) + " would give 5 MHz and a damping of 1.1 here\n");

        const auto [tran, step] = transistors.get();
        const SettleResult settle = settling.get();

        figure("settle_error_start_ps", settle.start_error * 1e12);
        figure("settle_lock_cycle", settle.lock_cycle);
        figure("settle_held_cycles", settle.held_cycles);
        figure("settle_error_ps", settle.final_error * 1e12);
        figure("settle_locked", settle.locked);
        figure("tran_count_min", tran.count_min);
        figure("tran_count_max", tran.count_max);
        figure("tran_error_start_ps", tran.error_start * 1e12);
        figure("tran_error_end_ps", tran.error_end * 1e12);
        figure("tran_sign_right", tran.sign_right);
        figure("tran_correct", tran.correct);
        figure("spur_dbc", tran.spur_dbc);
        figure("tran_dtc_code_min", tran.codes.least);
        figure("tran_dtc_code_max", tran.codes.largest);
        figure("tran_dtc_codes", tran.codes.distinct);
        figure("settle_dtc_code_min", settle.codes.least);
        figure("settle_dtc_code_max", settle.codes.largest);
        if (corner.name == "tt")
            figure("power_mw", tran.power_mw);
        else
            std::cout << "# power at " << corner.name << ": " << tran.power_mw << " mW\n";
        figure("step_error_pct", step.error_percent);

        // CPU of each run over the time it simulates
        const double transistor_cost = tran.cpu_s / (tran.simulated_s / 1e-6);
        const double model_cost = step.model_cpu_s / (step.model_simulated_s / 1e-6);
        figure("transistor_cpu_s_per_us", transistor_cost);
        figure("model_cpu_s_per_us", model_cost);
        figure("speed_ratio", transistor_cost / model_cost);
        std::cout << figures;
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "loop: " << error.what() << "\n";
        return 1;
    }
}
