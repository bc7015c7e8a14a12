#include "dco.hpp"
#include "ilfd.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <future>
#include <iostream>
#include <string>
#include <vector>

namespace {

using bench::print;

constexpr double lowest_channel = 5.0e9;
constexpr double highest_channel = 8.0e9;
constexpr double channel_step = 0.5e9;

// the logic's reset value of the band map, band = 2 code + map_offset
constexpr int map_offset = 0;

// the margin wanted at the code the SAR keeps
constexpr double sar_target = 0.05;

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// band centres at this corner, every band at mid fine code, where the logic's band count
// places it
constexpr int centre_fine = 128;

struct BandTable {
    std::vector<double> centres;
    double seconds = 0.0;
};

BandTable band_table(const bench::Corner& corner)
{
    const auto start = std::chrono::steady_clock::now();
    BandTable table;
    for (const auto& point : bench::measure_dco_centres(corner, centre_fine))
        table.centres.push_back(point.frequency);
    table.seconds = seconds_since(start);
    return table;
}

// division ratio of one code from 1.0 to 3.5 times its free-running frequency
struct RatioScan {
    double divide3_low = 0.0;
    double divide3_high = 0.0;
};

RatioScan ratio_scan(const bench::Corner& corner, int code, double free_running)
{
    std::vector<ilfd::Step> steps;
    for (int k = 0; k <= 10; ++k) {
        const double input = free_running * (1.0 + 0.25 * k);
        const double cycle = 1.0 / free_running;
        steps.push_back({code, input, 8 * cycle, 3 * cycle});
    }
    const auto results = ilfd::run_steps(corner, "ilfd_ratio", steps, ilfd::Load::divider_input);
    RatioScan scan;
    for (const auto& result : results) {
        std::cout << "# ratio scan, code " << code << ", " << result.step.frequency / free_running
                  << " times free-running (" << result.input / 1e9 << " GHz): ";
        if (result.divide)
            std::cout << "divides by " << result.divide << "\n";
        else
            std::cout << "not locked, phase spread " << result.phase_spread << " of a cycle\n";
        if (result.divide == 3) {
            if (scan.divide3_low == 0.0)
                scan.divide3_low = result.input;
            scan.divide3_high = result.input;
        }
    }
    return scan;
}

// the code the SAR keeps on every channel, and the worst margin there
struct SarPicks {
    double margin = 1e9;
    int low_code = -1;
    int high_code = -1;
};

SarPicks sar_picks(const std::vector<double>& free_running, const std::vector<ilfd::LockRange>& ranges,
                   const std::string& label)
{
    SarPicks picks;
    for (double target = lowest_channel; target <= highest_channel + 1.0; target += channel_step) {
        const int code = ilfd::sar_code(free_running, target);
        const double channel_margin = ilfd::margin_pct(ranges.at(code), target);
        std::cout << "# " << label << "channel " << target / 1e9 << " GHz: SAR code " << code << ", margin "
                  << channel_margin << " %\n";
        picks.margin = std::min(picks.margin, channel_margin);
        if (picks.low_code < 0)
            picks.low_code = code;
        picks.high_code = code;
    }
    return picks;
}

// free-running frequencies and lock ranges of every code at one wire scale
struct Ranges {
    std::vector<double> free_running;
    std::vector<ilfd::LockRange> ranges;
    double free_seconds = 0.0;
    double lock_seconds = 0.0;
};

Ranges measure_ranges(const bench::Corner& corner)
{
    auto start = std::chrono::steady_clock::now();
    Ranges result;
    result.free_running = ilfd::free_running(corner, ilfd::Load::divider_input);
    result.free_seconds = seconds_since(start);

    start = std::chrono::steady_clock::now();
    std::vector<int> codes;
    for (int code = 0; code < ilfd::code_count; ++code)
        codes.push_back(code);
    result.ranges = ilfd::lock_ranges(corner, codes, result.free_running, ilfd::Load::divider_input);
    result.lock_seconds = seconds_since(start);
    return result;
}

}

int main(int argc, char** argv)
{
    const bench::CpuReport cpu;
    try {
        bool wire2 = true;
        for (int k = 1; k < argc; ++k) {
            if (std::string(argv[k]) != "--no-wire2")
                throw bench::Failure(std::string("unknown argument ") + argv[k] + " (--no-wire2)");
            wire2 = false;
        }
        const auto start = std::chrono::steady_clock::now();
        const auto since = std::filesystem::file_time_type::clock::now();
        const bench::Corner corner = bench::read_corner();
        bench::write_spiceinit(corner);
        const bench::Corner doubled = wire2 ? bench::with_wire(corner, 2.0) : corner;

        auto stage = start;
        auto lap = [&](const char* what) {
            std::cout << "# " << what << ": " << seconds_since(stage) << " s\n";
            stage = std::chrono::steady_clock::now();
        };

        // a second thread takes the lock ranges at twice the wire scale and then the dco's band
        // table, neither of which the ilfd's own runs need, so two simulations run at a time
        auto side_run = std::async(std::launch::async, [&] {
            Ranges ranges;
            if (wire2)
                ranges = measure_ranges(doubled);
            return std::pair{ranges, band_table(corner)};
        });

        const Ranges own = measure_ranges(corner);
        const auto& free_running = own.free_running;
        const auto& ranges = own.ranges;
        std::cout << "# free-running frequencies: " << own.free_seconds << " s\n";
        std::cout << "# lock ranges: " << own.lock_seconds << " s\n";
        stage = std::chrono::steady_clock::now();

        double worst_input = 0.0;
        const double margin = ilfd::worst_margin_pct(ranges, lowest_channel, highest_channel, &worst_input);
        const SarPicks sar = sar_picks(free_running, ranges, "");

        // the SAR's codes on the lowest and highest channels again, 5 % either side of the
        // channel, with the whole divider as load
        std::vector<ilfd::Step> steps;
        for (const auto& [code, target] : {std::pair{sar.low_code, lowest_channel}, {sar.high_code, highest_channel}})
            for (double input : {target * (1 - sar_target), target * (1 + sar_target)})
                steps.push_back({code, input, 5 * 2 / input, 2 * 2 / input});
        const auto loaded = ilfd::run_steps(corner, "ilfd_loaded", steps, ilfd::Load::divider);
        int loaded_failures = 0;
        for (const auto& result : loaded) {
            std::cout << "# with tspc_div, code " << result.step.code << " at " << result.input / 1e9
                      << " GHz: divides by " << result.divide << "\n";
            loaded_failures += result.divide == 2 ? 0 : 1;
        }
        lap("checks with tspc_div");

        const RatioScan scan = ratio_scan(corner, sar.low_code, free_running.at(sar.low_code));
        lap("ratio scan");

        const auto [ranges_wire2, band_run] = side_run.get();
        const auto& table = band_run.centres;
        if (wire2) {
            std::cout << "# wire 2, free-running frequencies: " << ranges_wire2.free_seconds
                      << " s, beside the above\n";
            std::cout << "# wire 2, lock ranges: " << ranges_wire2.lock_seconds << " s, beside the above\n";
        }
        for (int band = 0; band < bench::dco_bands; ++band)
            std::cout << "# dco band " << band << " at fine " << centre_fine << ": " << table.at(band) / 1e9
                      << " GHz\n";
        std::cout << "# dco band table, beside the above" << (wire2 ? " after the wire 2 runs: " : ": ")
                  << band_run.seconds << " s\n";

        // per code: lock range, centre offset and the band its centre sits at
        double worst_offset = 0.0;
        double worst_map = 0.0;
        double map_sum = 0.0;
        int open_edges = 0;
        for (const auto& range : ranges) {
            const double band = ilfd::band_of(table, range.centre());
            const double map_error = band - 2 * range.code - map_offset;
            std::cout << "# code " << range.code << ": free-running " << range.free_running / 1e9 << " GHz, locks "
                      << range.low / 1e9 << (range.low_open ? " or lower" : "") << " to " << range.high / 1e9
                      << (range.high_open ? " or higher" : "") << " GHz, centre offset " << range.centre_offset()
                      << " of the half range, centre at band " << band << "\n";
            if (range.low_open || range.high_open) {
                ++open_edges;
                continue;
            }
            worst_offset = std::max(worst_offset, std::fabs(range.centre_offset()));
            worst_map = std::max(worst_map, std::fabs(map_error));
            map_sum += map_error;
        }
        if (open_edges == ilfd::code_count)
            throw bench::Failure("no code has both lock-range edges inside the search");

        double margin_wire2 = 0.0;
        double worst_input_wire2 = 0.0;
        SarPicks sar_wire2;
        if (wire2) {
            for (const auto& range : ranges_wire2.ranges)
                std::cout << "# wire 2, code " << range.code << ": free-running " << range.free_running / 1e9
                          << " GHz, locks " << range.low / 1e9 << (range.low_open ? " or lower" : "") << " to "
                          << range.high / 1e9 << (range.high_open ? " or higher" : "") << " GHz\n";
            margin_wire2 =
                ilfd::worst_margin_pct(ranges_wire2.ranges, lowest_channel, highest_channel, &worst_input_wire2);
            sar_wire2 = sar_picks(ranges_wire2.free_running, ranges_wire2.ranges, "wire 2, ");
        }

        print("margin_pct", margin);
        print("margin_input_ghz", worst_input / 1e9);
        print("sar_margin_pct", sar.margin);
        print("map_error_bands", worst_map);
        print("map_offset_mean", map_sum / (ilfd::code_count - open_edges));
        print("centre_offset", worst_offset);
        print("open_edge_codes", open_edges);
        print("loaded_failures", loaded_failures);
        print("divide3_low_ghz", scan.divide3_low / 1e9);
        print("divide3_high_ghz", scan.divide3_high / 1e9);
        if (wire2) {
            print("margin_wire2_pct", margin_wire2);
            print("margin_wire2_input_ghz", worst_input_wire2 / 1e9);
            print("sar_margin_wire2_pct", sar_wire2.margin);
        }
        print("seconds", seconds_since(start));

        const auto folders = wire2 ? std::vector{corner.dir, doubled.dir} : std::vector{corner.dir};
        const bench::DeckWork work = bench::deck_work(folders, since);
        std::cout << "# ngspice work: " << work.decks << " decks, " << work.points << " time points, "
                  << work.iterations << " Newton iterations\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "ilfd: " << error.what() << "\n";
        return 1;
    }
}
