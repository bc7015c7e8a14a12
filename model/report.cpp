#include "run.hpp"

#include <algorithm>
#include <functional>
#include <cmath>
#include <iomanip>
#include <ostream>
#include <sstream>

namespace model {

namespace {

constexpr int lock_phases = 32;
constexpr int drift_cycles = 125000;
constexpr double drift_bands = 3.0;
constexpr double drift_margin = 0.5;

// transistor deck: about 47 ms of CPU a time point at about 1 ps steps
constexpr double transistor_seconds_per_microsecond = 47e-3 * 1e6;

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

void figure(std::ostream& out, const std::string& name, double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    out << name << " = " << text.str() << "\n";
}

}

bool report(const Blocks& blocks, std::ostream& out)
{
    bool complete = true;
    auto part = [&](const char* name, const std::function<void()>& body) {
        try {
            body();
        } catch (const std::exception& error) {
            out << "# " << name << " failed: " << error.what() << "\n";
            complete = false;
        }
    };

    out << "# loop model at " << blocks.corner << ", block figures from the block benches at this corner\n";
    const int map = ideal_map_offset(blocks);
    out << "# map_offset that centres the ILFD codes on the bands: " << map << "\n";
    part("logic constants", [&] {
        const double f = 32 * reference_frequency;
        const double position = band_of_frequency(blocks, f);
        const double gain = fine_gain(blocks, static_cast<int>(std::lround(position)), 128);
        const double fd_gain = f / 128 / gain;
        out << "# at 8.0 GHz the blocks give " << fixed(gain / 1e6, 3) << " MHz a fine code, so FD_GAIN_AT_16 "
            << fixed(fd_gain, 1) << " and BAND_GAIN_AT_16 " << fixed(fd_gain / blocks.band_step_codes * 256, 1)
            << "\n";
    });

    // bandwidth and peaking
    part("bandwidth", [&] {
        std::vector<double> bandwidths, peakings;
        for (int n2 : {10, 13, 16}) {
            const StepFit fit = step_fit(blocks, n2, map);
            bandwidths.push_back(fit.response.bandwidth / 1e6);
            peakings.push_back(fit.response.peaking_db);
            out << "# N2 = " << n2 << ": bandwidth " << fixed(fit.response.bandwidth / 1e6, 3) << " MHz, peaking "
                << fixed(fit.response.peaking_db, 3) << " dB, fitted alpha " << fixed(fit.loop.alpha, 5) << " beta "
                << fixed(fit.loop.beta, 6) << ", damping " << fixed(damping(fit.loop), 3) << "\n";
        }
        figure(out, "bw_mhz", worst_bandwidth(bandwidths, 3.5, 6.5));
        figure(out, "peaking_db", largest(peakings));
    });

    // jitter at 8.0 GHz
    part("jitter", [&] {
        const int n2 = 16;
        const StepFit fit = step_fit(blocks, n2, map);
        Sources all{true, true, true, true};
        const JitterRun total = jitter_run(blocks, n2, map, all, 1);
        out << "# jitter at N2 = 16, 10 kHz to 125 MHz: an estimate from the impulse sensitivity function and .noise of "
               "the DCO, with TDC and fine-code quantisation from the logic itself\n";
        out << "# time-domain run with every source, " << (1 << 18) << " reference cycles: "
            << fixed(total.jitter * 1e12, 3) << " ps rms (band " << total.band << ", fine " << total.fine << ")\n";
        const JitterRun quiet = jitter_run(blocks, n2, map, Sources{}, 1);
        out << "# time-domain run with no random source: " << fixed(quiet.jitter * 1e12, 3)
            << " ps rms, the deterministic jitter of TDC and fine-code quantisation in the logic\n";
        double sum = 0.0;
        for (const auto& part : jitter_breakdown(blocks, fit.loop, n2, total.band, total.fine, 10e3, 125e6)) {
            out << "#   " << part.source << ": " << fixed(part.jitter * 1e12, 3) << " ps (linear model, fitted loop)\n";
            sum += part.jitter * part.jitter;
        }
        out << "#   sum of squares: " << fixed(std::sqrt(sum) * 1e12, 3) << " ps\n";
        figure(out, "jitter_ps", total.jitter * 1e12);
    });

    // cold starts
    part("cold start", [&] {
        std::vector<double> lock_times;
        int failures = 0;
        for (int channel = 10; channel <= 16; ++channel) {
            double worst = 0.0;
            std::string worst_case;
            int channel_failures = 0;
            for (int error : {-2, 2})
                for (int phase = 0; phase < lock_phases; ++phase) {
                    RunOptions options;
                    options.n2 = channel;
                    options.start_phase = static_cast<double>(phase) / lock_phases;
                    options.map_offset = map + error;
                    options.write_map_offset = true;
                    const ColdStart start = cold_start(blocks, options, cold_start_cycles);
                    double us = cold_start_cycles * reference_period / 1e-6;
                    if (start.lock_cycle < 0)
                        ++channel_failures;
                    else
                        us = start.lock_cycle * reference_period / 1e-6;
                    if (us > worst || worst_case.empty()) {
                        worst = us;
                        std::ostringstream text;
                        text << "map_offset " << (error > 0 ? "+" : "") << error << ", start phase " << phase << "/"
                             << lock_phases << ", ending in state " << start.state << (start.cal_fail ? " with cal_fail" : "")
                             << " at band " << start.band << ", ILFD code " << start.ilfd_code;
                        worst_case = text.str();
                    }
                }
            failures += channel_failures;
            out << "# N2 = " << channel << ": worst cold start " << fixed(worst, 2) << " us (" << worst_case << "), "
                << channel_failures << " of " << 2 * lock_phases << " starts without a held lock\n";
            lock_times.push_back(worst);
        }
        if (failures)
            out << "# " << failures << " cold starts did not hold lock within " << cold_start_cycles
                << " cycles and count as that many cycles\n";
        figure(out, "cold_start_failures", failures);
        figure(out, "lock_us", largest(lock_times));
    });

    // divide-by-3 lock on the 5.0 GHz channel
    part("divide-by-3 case", [&] {
        const double target = 20 * reference_frequency;
        int code = 0;
        for (int k = 1; k < ilfd_codes; ++k)
            if (std::fabs(blocks.ilfd_free[k] - target / 2) < std::fabs(blocks.ilfd_free[code] - target / 2))
                code = k;
        const double false_dco = 1.5 * target;
        const bool third = ilfd_mode(blocks, code, false_dco) == IlfdMode::third;
        const double distance = band_of_frequency(blocks, false_dco) - band_of_frequency(blocks, target);
        out << "# 5.0 GHz channel: ILFD code " << code << " (free-running " << fixed(blocks.ilfd_free[code] / 1e9, 3)
            << " GHz) " << (third ? "divides" : "does not divide") << " a 7.5 GHz DCO by 3\n";
        figure(out, "false_lock_distance_bands", distance);
    });

    // slow drift across bands in track, both ways
    part("drift case", [&] {
        // the drift stays inside the bands that the DCO has on each side of 8.0 GHz
        const double locked = band_of_frequency(blocks, 32 * reference_frequency);
        const double top = bands - 1 + 127.0 / blocks.band_step_codes;
        const double bottom = -128.0 / blocks.band_step_codes;
        const double band_fraction = fine_gain(blocks, static_cast<int>(std::lround(locked)), 128) *
                                     blocks.band_step_codes / (32 * reference_frequency);
        bool lost = false;
        for (double sign : {-1.0, 1.0}) {
            const double room = sign < 0 ? top - locked - drift_margin : locked - bottom - drift_margin;
            const double size = std::min(drift_bands, room);
            if (size < 1.0)
                throw Error("less than a band of room to drift " + std::string(sign < 0 ? "down" : "up"));
            const double drift = size * band_fraction / (drift_cycles * reference_period);
            const DriftRun run = drift_run(blocks, map, sign * drift, drift_cycles);
            out << "# drift " << (sign < 0 ? "down" : "up") << " by " << fixed(size, 2) << " bands over "
                << drift_cycles * reference_period * 1e6 << " us: band " << run.first_band << " to " << run.last_band
                << " in " << run.band_steps << " steps, worst phase error " << fixed(run.worst_error * 1e12, 1)
                << " ps, lock " << (run.lost_lock ? "lost" : "held") << "\n";
            if (run.band_steps == 0)
                throw Error("the drift case made no band step");
            lost = lost || run.lost_lock;
        }
        figure(out, "drift_lost_lock", lost ? 1 : 0);
    });

    part("speed", [&] {
        const double model_cost = simulated_seconds_per_microsecond();
        out << "# model: " << fixed(model_cost * 1e3, 3) << " ms of CPU a simulated microsecond, against "
            << transistor_seconds_per_microsecond << " s for the transistor deck (47 ms a time point, 1e6 points at 1 ps)\n";
        figure(out, "speed_ratio", transistor_seconds_per_microsecond / model_cost);
    });
    return complete;
}

}
