#include "bench.hpp"
#include "dco.hpp"
#include "dtc.hpp"
#include "edge_noise.hpp"
#include "ilfd.hpp"
#include "tdc.hpp"

#include "run.hpp"

#include <chrono>
#include <cmath>
#include <fstream>
#include <future>
#include <iostream>
#include <sstream>

namespace {

using bench::Corner;
using bench::Failure;

constexpr double target_low = 5.0e9;
constexpr double jitter_frequency = 8.0e9;

double elapsed(std::chrono::steady_clock::time_point since)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - since).count();
}

// the band table, all 256 fine codes at the band that holds 8.0 GHz, and the noise there
void measure_dco(const Corner& corner, model::Blocks& blocks)
{
    const auto table = bench::measure_dco(corner, 8e9);
    for (int band = 0; band < bench::dco_bands; ++band) {
        blocks.band_fine0.push_back(table.bands.points.at(2 * band).frequency);
        blocks.band_fine255.push_back(table.bands.points.at(2 * band + 1).frequency);
    }
    blocks.table_band = table.fine.band;
    for (int code = 0; code < bench::dco_fine_codes; ++code)
        blocks.table_codes.push_back(code);
    blocks.table_frequencies = table.fine.table;
    blocks.band_step_codes = static_cast<int>(std::lround(table.fine.band_step_codes));
    std::ostringstream line;
    line << "# dco: band " << table.fine.band << " holds 8.0 GHz at fine " << table.fine.fine << ", W "
         << table.fine.band_step_codes << " fine codes, K_fine " << table.fine.kfine / 1e6 << " MHz a code\n";
    std::cout << line.str();

    const auto noise = bench::measure_dco_noise(corner, table.fine);
    blocks.noise_carrier = noise.carrier;
    blocks.thermal_dbc_1mhz = 10 * std::log10(noise.thermal / 1e12);
    blocks.flicker_corner = noise.corner_frequency;
    line.str("");
    line << "# dco noise at " << noise.carrier / 1e9 << " GHz: " << noise.dbc(1e6) << " dBc/Hz at 1 MHz, flicker corner "
         << noise.corner_frequency / 1e3 << " kHz (" << noise.kicks << " charge kicks and .noise)\n";
    std::cout << line.str();
}

// divide-by-2 range of every code, and divide-by-3 only for the code that the SAR keeps
// on the 5.0 GHz channel, scanned across three times its free-running frequency
void measure_ilfd(const Corner& corner, model::Blocks& blocks)
{
    const auto load = ilfd::Load::divider_input;
    blocks.ilfd_free = ilfd::free_running(corner, load, "model_ilfd_free");
    std::vector<int> codes;
    for (int code = 0; code < ilfd::code_count; ++code)
        codes.push_back(code);
    const auto ranges = ilfd::lock_ranges(corner, codes, blocks.ilfd_free, load, "model_ilfd_lock");
    blocks.ilfd_half_low.assign(ilfd::code_count, 0.0);
    blocks.ilfd_half_high.assign(ilfd::code_count, 0.0);
    for (const auto& range : ranges) {
        blocks.ilfd_half_low.at(range.code) = range.low;
        blocks.ilfd_half_high.at(range.code) = range.high;
    }

    const int code = ilfd::sar_code(blocks.ilfd_free, target_low);
    const double centre = 3 * blocks.ilfd_free[code];
    std::vector<ilfd::Step> steps;
    for (int k = -8; k <= 8; ++k)
        steps.push_back({code, centre * (1 + 0.02 * k), 4e-9, 2e-9});
    const auto results = ilfd::run_steps(corner, "model_ilfd_third", steps, load);
    blocks.ilfd_third_low.assign(ilfd::code_count, 0.0);
    blocks.ilfd_third_high.assign(ilfd::code_count, 0.0);
    for (const auto& result : results)
        if (result.divide == 3) {
            double& low = blocks.ilfd_third_low[code];
            double& high = blocks.ilfd_third_high[code];
            low = low > 0 ? std::min(low, result.input) : result.input;
            high = std::max(high, result.input);
        }
    std::ostringstream line;
    line << "# ilfd code " << code << " divides by 3 from " << blocks.ilfd_third_low[code] / 1e9 << " to "
         << blocks.ilfd_third_high[code] / 1e9 << " GHz (0 when never)\n";
    std::cout << line.str();
}

void measure_tdc(const Corner& corner, model::Blocks& blocks)
{
    const auto figures = bench::measure_tdc(corner, "model_tdc");
    blocks.tdc_step = figures.step;
    blocks.tdc_setpoint = figures.setpoint;
    blocks.window_centre = figures.window_centre;
    blocks.window_dt = figures.dt;
    blocks.window_dt2 = figures.dt2;
}

// every code's delay and the noise at full code, with the dtc bench's own deck
void measure_dtc(const Corner& corner, model::Blocks& blocks)
{
    const auto figures = bench::measure_dtc(corner, "model_dtc");
    blocks.dtc_delay = figures.delay;
    blocks.dtc_noise = figures.noise;
    std::ostringstream line;
    line << "# dtc: LSB " << figures.lsb * 1e12 << " ps, range " << figures.range * 1e12 << " ps, "
         << (figures.monotonic ? "monotonic" : "not monotonic") << ", DNL " << figures.dnl_max << " LSB, INL "
         << figures.inl_max << " LSB, bow " << figures.bow_line * 1e12 << " ps after a line and "
         << figures.bow_parabola * 1e12 << " ps after a parabola, noise " << figures.noise * 1e15
         << " fs rms at full code\n";
    std::cout << line.str();
}

// the ilfd at the code the SAR keeps for the jitter channel, and the tdc at its set point
void measure_edges(const Corner& corner, model::Blocks& blocks)
{
    const int code = ilfd::sar_code(blocks.ilfd_free, jitter_frequency);
    const auto noise = bench::measure_edge_noise(corner, code, jitter_frequency, blocks.tdc_setpoint);
    blocks.refbuf_jitter = noise.refbuf;
    blocks.tdc_jitter = noise.tdc();
    blocks.ilfd_jitter = noise.ilfd;
    blocks.divider_jitter = noise.divider;
    blocks.edge_jitter = noise.total();
    std::ostringstream lines;
    lines << bench::describe(noise, code, false);
    for (const auto& [name, value] : {std::pair<const char*, double>{"refbuf_jitter_fs", noise.refbuf},
                                      {"tdc_jitter_fs", noise.tdc()},
                                      {"ilfd_jitter_fs", noise.ilfd},
                                      {"divider_jitter_fs", noise.divider},
                                      {"edge_jitter_fs", noise.total()}})
        lines << name << " = " << bench::number(value * 1e15) << "\n";
    std::cout << lines.str();
}

}

int main()
{
    const bench::CpuReport cpu;
    const auto started = std::chrono::steady_clock::now();
    try {
        const Corner corner = bench::read_corner();
        bench::write_spiceinit(corner);
        model::Blocks blocks;
        blocks.corner = corner.name;

        // the blocks share nothing and fill their own fields, so they are measured side by side.
        // the dtc waits for the dco and the ilfd to hold the bench to four cores, and the edge
        // noise needs the ilfd's code and the tdc's set point
        auto timed = [&](const char* name, auto&& body) {
            return std::async(std::launch::async, [&, name, body] {
                const auto start = std::chrono::steady_clock::now();
                body();
                std::cout << ("# " + std::string(name) + ": " + bench::number(elapsed(start)) + " s\n");
            });
        };
        auto dco = timed("dco measurements", [&] { measure_dco(corner, blocks); });
        auto ilfd = timed("ilfd measurements", [&] { measure_ilfd(corner, blocks); });
        auto tdc = timed("tdc measurements", [&] { measure_tdc(corner, blocks); });
        dco.wait();
        ilfd.wait();
        auto dtc = timed("dtc measurements", [&] { measure_dtc(corner, blocks); });
        tdc.wait();
        auto edges = timed("edge noise measurements", [&] {
            ilfd.get();
            tdc.get();
            measure_edges(corner, blocks);
        });
        dtc.wait();
        edges.wait();
        dco.get();
        dtc.get();
        edges.get();
        {
            std::ofstream record(corner.dir + "/blocks.txt");
            model::write_blocks(blocks, record);
        }
        model::check_blocks(blocks);

        const auto start = std::chrono::steady_clock::now();
        const bool complete = model::report(blocks, std::cout);
        std::cout << "# model: " << elapsed(start) << " s, bench in all: " << elapsed(started) << " s\n";
        return complete ? 0 : 1;
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "model bench: " << error.what() << "\n";
        return 1;
    }
}
