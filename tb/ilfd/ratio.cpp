#include "ilfd.hpp"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <cmath>
#include <fstream>
#include <future>
#include <iostream>
#include <string>
#include <vector>

namespace {

using bench::Corner;
using bench::Failure;
using bench::number;

constexpr double reference_period = 4e-9;
constexpr double reference_edge = 30e-12;

// the input sits this far above the channel, then as far below it; the FD's window of
// window_samples reference cycles then turns by more than one quadrant either way
constexpr double detuning = 0.25;
constexpr int window_samples = 6;

// reference edges: two quick ones for the reset, then 250 MHz from first_edge
constexpr double first_edge = 2e-9;
constexpr double reset_release = 1.2e-9;
constexpr double sync_release = 2.1e-9;
constexpr int first_start_edge = 2;
constexpr int second_start_edge = 10;
constexpr int edges = 17;
constexpr double switch_time = first_edge + 8 * reference_period + 0.5e-9;
constexpr double stop = first_edge + (edges - 1) * reference_period + 1e-9;

// up to this many runs side by side, one thread each
constexpr int parallel_runs = 2;

double reference_time(int edge)
{
    return first_edge + edge * reference_period;
}

std::string build_detector(const Corner& corner)
{
    const std::string dir = corner.dir + "/fd";
    std::string command = "rm -rf '" + dir + "' && mkdir -p '" + dir + "/src'";
    command += " && cp '" + corner.root + "/tb/ilfd/fd_cosim.sv' '" + dir + "/src/ilfd_fd_cosim.v'";
    command += " && cp '" + corner.root + "/rtl/hcg_fd.sv' '" + dir + "/src/hcg_fd.v'";
    command += " && cd '" + dir + "' && ngspice -- vlnggen --build-jobs 1 --top-module ilfd_fd_cosim";
    command += " -GSHORT_CYCLES=" + std::to_string(window_samples);
    command += " src/ilfd_fd_cosim.v src/hcg_fd.v > vlnggen.log 2>&1";
    bench::run(command);
    const std::string library = dir + "/ilfd_fd_cosim.so";
    if (!std::ifstream(library))
        throw Failure("vlnggen did not build the frequency detector, see fd/vlnggen.log");
    return library;
}

std::string pulse(const std::string& name, const std::vector<std::pair<double, double>>& highs, double vdd)
{
    std::string text = "V" + name + " " + name + " 0 pwl(0 0";
    for (const auto& [rise, fall] : highs) {
        text += "\n+ " + number(rise - reference_edge / 2) + " 0 " + number(rise + reference_edge / 2) + " " + number(vdd);
        text += " " + number(fall - reference_edge / 2) + " " + number(vdd) + " " + number(fall + reference_edge / 2) + " 0";
    }
    return text + ")\n";
}

struct RatioResult {
    int n2 = 0;
    int code = 0;
    int count_min = 0;
    int count_max = 0;
    double quadrature = 0.0;
    int fd_above = 0;
    int fd_below = 0;
};

int read_count(const meas::Waveform& wave, double time)
{
    const auto row = std::lower_bound(wave.time.begin(), wave.time.end(), time) - wave.time.begin();
    int count = 0;
    for (int bit = 0; bit < 11; ++bit)
        if (wave.signals.at(6 + bit).at(row) > 0.5)
            count |= 1 << bit;
    return count >= 1024 ? count - 2048 : count;
}

RatioResult analyse(const Corner& corner, const std::string& stem, int n2, int code);

RatioResult run_channel(const Corner& corner, const std::string& library, int n2, int code)
{
    const double vdd = corner.vdd;
    const double channel = n2 * 2 / reference_period;
    const double above = channel * (1 + detuning);
    const double below = channel * (1 - detuning);
    const std::string stem = "ratio_n" + std::to_string(n2);

    std::string deck = bench::preamble(corner, "ilfd and tspc_div into the frequency detector", false, false);
    deck += ilfd::drive_stage(corner);
    deck += "Vphase phase 0 pwl(0 0 " + number(switch_time) + " " + number(above * switch_time) + " " + number(stop) +
            " " + number(above * switch_time + below * (stop - switch_time)) + ")\n";
    deck += "Bstimulus stimulus 0 v=" + number(vdd / 2) + "*(1+cos(6.283185307179586*v(phase)))\n";
    deck += "Rstimulus stimulus ring 100\nXdrive ring inj vdd 0 ilfd_drive\n";
    deck += "Xilfd inj code0 code1 code2 code3 out vdd 0 ilfd\n";
    deck += "Xdiv out n0 n1 n2 n3 sync div divq_i divq_q vdd 0 tspc_div\n";
    deck += "Cw_inj inj 0 {1f*wire}\nCw_out out 0 {1f*wire}\nCw_div div 0 {1f*wire}\n";
    deck += "Cw_divq_i divq_i 0 {1f*wire}\nCw_divq_q divq_q 0 {1f*wire}\n";
    deck += bench::code_sources("code", 4, code, vdd) + bench::code_sources("n", 4, n2 - 1, vdd);
    deck += "Vsync sync_s 0 pwl(0 " + number(vdd) + " " + number(sync_release) + " " + number(vdd) + " " +
            number(sync_release + reference_edge) + " 0)\nRsync sync_s sync 1k\n";

    // reference, reset and the two window starts, each start high across one reference edge
    std::vector<std::pair<double, double>> reference{{0.5e-9, 0.75e-9}, {1.0e-9, 1.25e-9}};
    for (int k = 0; k < edges; ++k)
        reference.push_back({reference_time(k), reference_time(k) + reference_period / 2});
    deck += pulse("ref_s", reference, vdd) + "Rref ref_s ref_in 100\n";
    deck += pulse("rst_n", {{reset_release, stop + 1e-9}}, vdd);
    deck += pulse("start", {{reference_time(first_start_edge) - 2e-9, reference_time(first_start_edge) + 1e-9},
                            {reference_time(second_start_edge) - 2e-9, reference_time(second_start_edge) + 1e-9}},
                  vdd);

    // d_cosim takes each vector from its most significant bit
    deck += "abridge [start divq_q divq_i rst_n ref_in] [d_start d_divq_q d_divq_i d_rst_n d_ref] tobits\n";
    deck += ".model tobits adc_bridge(in_low=" + number(0.45 * vdd) + " in_high=" + number(0.55 * vdd) +
            " rise_delay=1p fall_delay=1p)\n";
    deck += "afd [d_start d_divq_q d_divq_i d_rst_n d_ref] [d_done";
    for (int bit = 10; bit >= 0; --bit)
        deck += " d_count" + std::to_string(bit);
    deck += "] detector\n.model detector d_cosim(simulation=\"" + library + "\" delay=10p)\n";
    deck += "aread [d_done";
    for (int bit = 0; bit < 11; ++bit)
        deck += " d_count" + std::to_string(bit);
    deck += "] [done_a";
    for (int bit = 0; bit < 11; ++bit)
        deck += " count_a" + std::to_string(bit);
    deck += "] readback\n.model readback dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)\n";
    deck += "Rdone_a done_a 0 1meg\n";
    for (int bit = 0; bit < 11; ++bit)
        deck += "Rcount_a" + std::to_string(bit) + " count_a" + std::to_string(bit) + " 0 1meg\n";

    deck += ilfd::initial_conditions(corner, stem, false);
    deck += ".control\nset num_threads=1\ntran 1p " + number(stop) + " 0 MAXSTEP uic\n";
    deck += "wrdata " + stem + ".txt v(inj) v(div) v(divq_i) v(divq_q) v(ref_in) v(done_a)";
    for (int bit = 0; bit < 11; ++bit)
        deck += " v(count_a" + std::to_string(bit) + ")";
    deck += "\necho loop_deck_done\n.endc\n.end\n";
    bench::simulate(corner, stem, deck, 2e-12);
    return analyse(corner, stem, n2, code);
}

RatioResult analyse(const Corner& corner, const std::string& stem, int n2, int code)
{
    const double vdd = corner.vdd;
    const meas::Waveform wave = bench::waveform(corner, stem + ".txt", stop);
    const auto inj = bench::rising(wave, 0, vdd / 2);
    const auto div = bench::rising(wave, 1, vdd / 2);
    const auto divq_i = bench::rising(wave, 2, vdd / 2);
    const auto divq_q = bench::rising(wave, 3, vdd / 2);
    if (divq_i.empty() || divq_q.empty())
        throw Failure(stem + ": divq_i or divq_q does not run");
    const auto done = meas::edge_times(wave.time, wave.signals.at(5), 0.5, meas::Edge::rising);

    RatioResult result;
    result.n2 = n2;
    result.code = code;

    // input cycles in every divided cycle, and the lag of divq_q behind divq_i in its
    // period, away from the start and the frequency switch
    std::vector<int> counts;
    std::vector<double> lags;
    for (const meas::Window window : {meas::Window{reference_time(1), switch_time},
                                      meas::Window{switch_time + 1.5 * reference_period, stop}}) {
        const auto inside = meas::in_window(div, window);
        if (inside.size() < 3)
            throw Failure(stem + ": fewer than two divided cycles in a window");
        for (int count : meas::cycle_counts(inside, inj))
            counts.push_back(count);
        const auto quadrature_i = meas::in_window(divq_i, window);
        for (std::size_t k = 0; k + 1 < quadrature_i.size(); ++k) {
            const auto next = std::upper_bound(divq_q.begin(), divq_q.end(), quadrature_i[k]);
            if (next != divq_q.end() && *next < quadrature_i[k + 1])
                lags.push_back((*next - quadrature_i[k]) / (quadrature_i[k + 1] - quadrature_i[k]));
        }
    }
    if (lags.empty())
        throw Failure(stem + ": no whole divq_i cycle holds a divq_q edge");
    result.count_min = *std::min_element(counts.begin(), counts.end());
    result.count_max = *std::max_element(counts.begin(), counts.end());
    result.quadrature = meas::farthest(lags, 0.25);

    if (done.size() != 2)
        throw Failure(stem + ": the frequency detector finished " + std::to_string(done.size()) + " windows, not 2");
    result.fd_above = read_count(wave, done[0] + reference_period / 8);
    result.fd_below = read_count(wave, done[1] + reference_period / 8);
    return result;
}

}

int main(int argc, char** argv)
{
    try {
        const auto start = std::chrono::steady_clock::now();
        const Corner corner = bench::read_corner();
        bench::write_spiceinit(corner);
        const std::string library = build_detector(corner);
        const auto free_running = ilfd::free_running(corner, ilfd::Load::divider_input, "ratio_free");

        // every N2 unless some are named on the command line
        std::vector<int> channels;
        for (int k = 1; k < argc; ++k) {
            const int n2 = std::atoi(argv[k]);
            if (n2 < 10 || n2 > 16)
                throw Failure(std::string("N2 must be 10 to 16, not ") + argv[k]);
            channels.push_back(n2);
        }
        if (channels.empty())
            for (int n2 = 10; n2 <= 16; ++n2)
                channels.push_back(n2);
        std::vector<RatioResult> results;
        for (std::size_t first = 0; first < channels.size(); first += parallel_runs) {
            std::vector<std::future<RatioResult>> runs;
            for (std::size_t k = first; k < std::min(channels.size(), first + parallel_runs); ++k) {
                const int n2 = channels[k];
                const int code = ilfd::sar_code(free_running, n2 * 2 / reference_period);
                runs.push_back(std::async(std::launch::async, run_channel, std::cref(corner), std::cref(library), n2, code));
            }
            for (auto& run : runs)
                results.push_back(run.get());
        }

        int ratio_failures = 0;
        int fd_sign_failures = 0;
        for (const auto& result : results) {
            const bool ratio_right = result.count_min == 2 * result.n2 && result.count_max == 2 * result.n2 &&
                                     std::fabs(result.quadrature - 0.25) < 0.05;
            const bool sign_right = result.fd_above > 0 && result.fd_below < 0;
            std::cout << "# N2 " << result.n2 << ", code " << result.code << ": " << result.count_min << " to "
                      << result.count_max << " input cycles a divided cycle, divq_q lags divq_i by "
                      << result.quadrature << " of its period, FD count " << result.fd_above << " above and "
                      << result.fd_below << " below the channel\n";
            ratio_failures += ratio_right ? 0 : 1;
            fd_sign_failures += sign_right ? 0 : 1;
        }
        bench::print("ratio_failures", ratio_failures);
        bench::print("fd_sign_failures", fd_sign_failures);
        bench::print("seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "ilfd_ratio: " << error.what() << "\n";
        return 1;
    }
}
