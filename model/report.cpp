#include "run.hpp"

#include <algorithm>
#include <functional>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <optional>
#include <ostream>
#include <sstream>

namespace model {

namespace {

constexpr int lock_phases = 32;
constexpr int retry_phases = 8;
constexpr int drift_cycles = 125000;
constexpr double drift_bands = 3.0;
constexpr double drift_margin = 0.5;

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string underscored(std::string text)
{
    std::replace(text.begin(), text.end(), ' ', '_');
    return text;
}

void figure(std::ostream& out, const std::string& name, double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    out << name << " = " << text.str() << "\n";
}

// the largest tone of a noiseless run's record; where none stands above the floor, the
// largest lobe of any peak stands for it as a bound
struct Level {
    Tone tone;
    double dbc = 0.0;
    double frequency = 0.0;
};

Level largest_level(const JitterRun& none)
{
    Level level;
    level.tone = largest_tone(periodogram(none.output, reference_frequency), 10e3, reference_frequency / 2);
    const double carrier = 32 * reference_frequency;
    level.dbc = tone_dbc(level.tone.found ? level.tone.power : level.tone.bound, carrier);
    level.frequency = level.tone.found ? level.tone.frequency : level.tone.bound_frequency;
    return level;
}

std::string describe(const Level& level)
{
    std::ostringstream text;
    if (level.tone.found)
        text << fixed(level.dbc, 2) << " dBc at " << fixed(level.frequency / 1e6, 4) << " MHz from the carrier, "
             << fixed(std::sqrt(level.tone.power) * 1e12, 3) << " ps rms of timing error";
    else
        text << "no tone stands " << fixed(tone_margin_db, 0) << " dB above the floor, and the largest lobe of any peak, "
             << "floor included, holds " << fixed(level.dbc, 2) << " dBc at " << fixed(level.frequency / 1e6, 4)
             << " MHz, taken as the bound of any tone hidden there";
    return text.str();
}

void time_domain_split(const JitterSplit& split, std::ostream& out)
{
    const std::string record = std::to_string(split.none.output.size());
    out << "# time-domain runs of " << record << " reference cycles each, the TDC dithered, seed 1 for every run, "
           "so a source alone draws the same sequence as beside the others:\n";
    out << "#   no random source: " << fixed(split.none.jitter * 1e12, 3)
        << " ps rms, the dither's residual with the fine code's quantisation\n";
    for (const auto& alone : split.alone)
        out << "#   " << alone.source << " alone: " << fixed(alone.run.jitter * 1e12, 3) << " ps rms\n";
    out << "#   every source: " << fixed(split.all.jitter * 1e12, 3) << " ps rms (band " << split.all.band << ", fine "
        << split.all.fine << ")\n";
    figure(out, "jitter_none_ps", split.none.jitter * 1e12);
    for (const auto& alone : split.alone)
        figure(out, "jitter_" + underscored(alone.source) + "_ps", alone.run.jitter * 1e12);

    // a difference in power can be negative where a source lowers the jitter
    out << "# random part, each run less the run with no random source in power, as a root with the "
           "difference's sign:\n";
    double sum = 0.0;
    for (const auto& alone : split.alone) {
        const double part = power_difference(alone.run.jitter, split.none.jitter);
        out << "#   " << alone.source << " alone less none: " << fixed(part * 1e12, 3) << " ps\n";
        sum += std::copysign(part * part, part);
    }
    const double random = power_difference(split.all.jitter, split.none.jitter);
    out << "#   every source less none: " << fixed(random * 1e12, 3) << " ps, against "
        << fixed(std::copysign(std::sqrt(std::fabs(sum)), sum) * 1e12, 3)
        << " ps from the single-source parts added in power\n";
    for (const auto& alone : split.alone)
        figure(out, "jitter_" + underscored(alone.source) + "_added_ps",
               power_difference(alone.run.jitter, split.none.jitter) * 1e12);
    figure(out, "jitter_random_ps", random * 1e12);

    out << "# r at the end of the run with every source " << fixed(split.all.ratio, 5) << ", and of the run with no random source "
        << fixed(split.none.ratio, 5) << "\n";

    out << "# the same runs with the dither off through its register: no random source "
        << fixed(split.undithered_none.jitter * 1e12, 3) << " ps rms, the TDC's limit cycle, every source "
        << fixed(split.undithered_all.jitter * 1e12, 3) << " ps rms (band " << split.undithered_all.band << ", fine "
        << split.undithered_all.fine << ")\n";
    figure(out, "jitter_undithered_none_ps", split.undithered_none.jitter * 1e12);
    figure(out, "jitter_undithered_ps", split.undithered_all.jitter * 1e12);

    const Level dithered = largest_level(split.none);
    const Level undithered = largest_level(split.undithered_none);
    out << "# largest tone from 10 kHz to 125 MHz of the run with no random source: " << describe(dithered) << "\n";
    out << "# and with the dither off: " << describe(undithered) << "\n";
    out << "# a tone is a peak of one " << split.none.output.size()
        << "-point FFT of that record with a Blackman-Harris window, the largest bin of its main lobe (" << tone_lobe_bins
        << " bins each side), standing " << fixed(tone_margin_db, 0)
        << " dB above the floor, the geometric mean of the median densities of the " << tone_floor_bins
        << " bins on either side beyond the lobe. its power is the density above the floor summed over the lobe\n";
    figure(out, "tone_dbc", dithered.dbc);
    figure(out, "tone_offset_mhz", dithered.frequency / 1e6);
    figure(out, "tone_undithered_dbc", undithered.dbc);
    figure(out, "tone_undithered_offset_mhz", undithered.frequency / 1e6);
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
    const LogicConstants constants = logic_constants();
    const int map = constants.map_offset;
    const Gains gains = gains_in_use(constants);
    out << "# logic's reset values: MAP_OFFSET_RESET " << map << ", KP_AT_16 " << constants.gains.kp_at_16
        << ", KI_AT_16 " << constants.gains.ki_at_16 << ", FD_GAIN_AT_16 " << constants.fd_gain_at_16
        << ", BAND_GAIN_AT_16 " << constants.band_gain_at_16 << "\n";
    if (gains.kp_at_16 != constants.gains.kp_at_16 || gains.ki_at_16 != constants.gains.ki_at_16)
        out << "# every run writes KP_AT_16 " << gains.kp_at_16 << " and KI_AT_16 " << gains.ki_at_16
            << " instead of the logic's own\n";
    part("dtc", [&] {
        const auto& delay = blocks.dtc_delay;
        const double range = delay.back() - delay.front();
        const double lsb = range / (dtc_codes - 1);
        int falling = 0;
        for (int code = 1; code < dtc_codes; ++code)
            falling += delay[code] < delay[code - 1] ? 1 : 0;
        const int centre = dither_off_code(*verilated_logic(), 16);
        out << "# dtc as measured: LSB " << fixed(lsb * 1e12, 4) << " ps, range " << fixed(range * 1e12, 2)
            << " ps, noise " << fixed(blocks.dtc_noise * 1e15, 1) << " fs rms at full code, " << falling
            << " codes below the one before\n";
        const int low = std::max(centre - 16, 0), high = std::min(centre + 16, dtc_codes - 1);
        const double local = (delay[high] - delay[low]) / (high - low);
        out << "# at N2 = 16 the logic puts out code " << centre << " with the dither off, "
            << fixed(delay[centre] * 1e12, 2) << " ps from ref_in. r is the LSB over the TDC step, "
            << fixed(lsb / blocks.tdc_step, 5) << " on these blocks over the whole range and "
            << fixed(local / blocks.tdc_step, 5) << " over the 32 codes around that code, and the logic starts from "
            << fixed(constants.ratio, 5) << "\n";
    });
    part("logic constants", [&] {
        out << "# map_offset that would centre the ILFD codes on these bands: " << ideal_map_offset(blocks) << "\n";
        const double f = 32 * reference_frequency;
        const double position = band_of_frequency(blocks, f);
        const double gain = fine_gain(blocks, static_cast<int>(std::lround(position)), 128);
        const double fd_gain = f / 128 / gain;
        out << "# at 8.0 GHz the blocks give " << fixed(gain / 1e6, 3) << " MHz a fine code, so FD_GAIN_AT_16 "
            << fixed(fd_gain, 1) << " and BAND_GAIN_AT_16 " << fixed(fd_gain / blocks.band_step_codes * 256, 1)
            << "\n";
    });

    // bandwidth and peaking, from the fitted step response where the loop holds lock and
    // from the linear loop on the measured blocks where it does not
    std::optional<LinearLoop> fitted_16;
    part("bandwidth", [&] {
        std::vector<double> bandwidths, peakings;
        bool settles = true;
        for (int n2 : {10, 13, 16}) {
            Response r;
            try {
                const StepFit fit = step_fit(blocks, n2, map);
                r = fit.response;
                if (n2 == 16)
                    fitted_16 = fit.loop;
                out << "# N2 = " << n2 << ": bandwidth " << fixed(r.bandwidth / 1e6, 3) << " MHz, peaking "
                    << fixed(r.peaking_db, 3) << " dB, fitted on the time-domain step response, alpha "
                    << fixed(fit.loop.alpha, 5) << " beta " << fixed(fit.loop.beta, 6) << ", damping "
                    << fixed(damping(fit.loop), 3) << "\n";
            } catch (const NoLock& error) {
                const LinearLoop loop = channel_loop(blocks, gains, n2);
                r = unit_circle_response(loop);
                settles = settles && r.settles;
                out << "# " << error.what() << ", so bandwidth " << fixed(r.bandwidth / 1e6, 3)
                    << " MHz and peaking " << fixed(r.peaking_db, 3)
                    << " dB come from the linear loop on the measured blocks and the logic's gains, alpha "
                    << fixed(loop.alpha, 5) << " beta " << fixed(loop.beta, 6)
                    << (r.settles ? "" : ", a loop that does not settle") << "\n";
            }
            bandwidths.push_back(r.bandwidth / 1e6);
            peakings.push_back(r.peaking_db);
        }
        figure(out, "bw_mhz", worst_bandwidth(bandwidths, 3.5, 6.5));
        figure(out, "peaking_db", largest(peakings));
        figure(out, "linear_loop_settles", settles ? 1 : 0);
    });

    // jitter at 8.0 GHz
    part("jitter", [&] {
        const int n2 = 16;
        out << "# jitter at N2 = 16, 10 kHz to 125 MHz: an estimate from the impulse sensitivity function and .noise of "
               "the DCO, with TDC and fine-code quantisation from the logic itself\n";
        try {
            if (!fitted_16)
                throw NoLock("N2 = 16: no fitted step response");
            const JitterSplit split = jitter_split(blocks, n2, map, 1);
            time_domain_split(split, out);

            out << "# linear model on the fitted loop, at the band and fine code of the run with every source, the "
                   "sources adding in power:\n";
            double sum = 0.0, random = 0.0;
            for (const auto& part : jitter_breakdown(blocks, *fitted_16, n2, split.all.band, split.all.fine, 10e3, 125e6)) {
                out << "#   " << part.source << ": " << fixed(part.jitter * 1e12, 3) << " ps (linear model, fitted loop)\n";
                sum += part.jitter * part.jitter;
                if (part.source != "fine quantisation" && part.source != "tdc quantisation")
                    random += part.jitter * part.jitter;
            }
            out << "#   sum of squares: " << fixed(std::sqrt(sum) * 1e12, 3) << " ps\n";
            const double added = split.all.jitter * split.all.jitter - split.none.jitter * split.none.jitter;
            out << "# the random sources add " << fixed(added / random, 2)
                << " times their linear power (" << fixed(std::sqrt(random) * 1e12, 3)
                << " ps) in the time-domain runs\n";
            figure(out, "jitter_ps", split.all.jitter * 1e12);
        } catch (const NoLock& error) {
            // the linear loop's random sources only, with no time-domain run to add the
            // logic's deterministic quantisation
            const LinearLoop loop = channel_loop(blocks, gains, n2);
            if (!unit_circle_response(loop).settles)
                throw Error("N2 = 16 holds no lock and its linear loop does not settle, so no jitter can be given");
            const double position = band_of_frequency(blocks, 2.0 * n2 * reference_frequency);
            const int band = std::clamp(static_cast<int>(std::lround(position)), 0, bands - 1);
            const double fine = std::clamp(128.0 + (position - band) * blocks.band_step_codes, 0.0, 255.0);
            out << "# " << error.what() << ", so jitter_ps is the linear model's sum of squares on the measured "
                   "blocks and the logic's gains\n";
            double sum = 0.0;
            for (const auto& part : jitter_breakdown(blocks, loop, n2, band, fine, 10e3, 125e6)) {
                out << "#   " << part.source << ": " << fixed(part.jitter * 1e12, 3) << " ps (linear model, logic's gains)\n";
                sum += part.jitter * part.jitter;
            }
            figure(out, "jitter_ps", std::sqrt(sum) * 1e12);
        }
    });

    // cold starts
    part("cold start", [&] {
        std::vector<double> lock_times;
        int failures = 0, retried = 0;
        for (int channel = 10; channel <= 16; ++channel) {
            double worst = 0.0;
            std::string worst_case;
            int channel_failures = 0;
            for (int error = -2; error <= 2; ++error)
                for (int phase = 0; phase < lock_phases; ++phase) {
                    RunOptions options;
                    options.n2 = channel;
                    options.start_phase = static_cast<double>(phase) / lock_phases;
                    options.map_offset = map + error;
                    options.write_map_offset = true;
                    const ColdStart start = cold_start(blocks, options, cold_start_cycles);
                    retried += start.retries > 0;
                    double us = cold_start_cycles * reference_period / 1e-6;
                    if (start.lock_cycle < 0)
                        ++channel_failures;
                    else
                        us = start.lock_cycle * reference_period / 1e-6;
                    if (us > worst || worst_case.empty()) {
                        worst = us;
                        std::ostringstream text;
                        text << "map_offset " << map + error << ", start phase " << phase << "/"
                             << lock_phases << ", " << start.retries << (start.retries == 1 ? " retry" : " retries")
                             << ", ending in state " << start.state << (start.cal_fail ? " with cal_fail" : "")
                             << " at band " << start.band << ", ILFD code " << start.ilfd_code;
                        worst_case = text.str();
                    }
                }
            failures += channel_failures;
            out << "# N2 = " << channel << ": worst cold start " << fixed(worst, 2) << " us (" << worst_case << "), "
                << channel_failures << " of " << 5 * lock_phases << " starts without a held lock\n";
            lock_times.push_back(worst);
        }
        out << "# lock_us is the slowest cold start from the release of rst_n to a lock flag held 100 cycles, "
               "over N2 = 10 to 16, map_offset MAP_OFFSET_RESET - 2 to + 2 and "
            << lock_phases << " start phases. a start that never holds lock counts as its "
            << fixed(cold_start_cycles * reference_period / 1e-6, 0) << " us run\n";
        out << "# " << retried << " of " << 35 * lock_phases << " cold starts made a retry\n";
        if (failures)
            out << "# " << failures << " cold starts never held lock, so lock_us stands for a loop that does not lock\n";
        figure(out, "cold_start_failures", failures);
        figure(out, "lock_us", largest(lock_times));
    });

    // cold starts with one forced retry
    part("forced retry", [&] {
        std::vector<double> lock_times;
        int failures = 0, unforced = 0, unlocked = 0, most_retries = 0;
        for (int channel = 10; channel <= 16; ++channel) {
            double worst = 0.0;
            std::string worst_case;
            int channel_failures = 0;
            for (int error = -2; error <= 2; ++error)
                for (int phase = 0; phase < retry_phases; ++phase) {
                    RunOptions options;
                    options.n2 = channel;
                    options.start_phase = (phase + 0.5) / retry_phases;
                    options.map_offset = map + error;
                    options.write_map_offset = true;
                    const RetryStart run = retry_start(blocks, options, cold_start_cycles);
                    double us = cold_start_cycles * reference_period / 1e-6;

                    // a start that never locks without the fault has no relock to force, and
                    // counts as a failed start of the run's length
                    if (run.plain.lock_cycle < 0) {
                        ++channel_failures;
                        ++unlocked;
                        if (us > worst || worst_case.empty()) {
                            worst = us;
                            worst_case = "map_offset " + std::to_string(map + error) + ", start phase " +
                                         std::to_string(phase) + ".5/" + std::to_string(retry_phases) +
                                         ", no lock without the fault";
                        }
                        continue;
                    }
                    if (run.forced.lock_cycle < 0)
                        ++channel_failures;
                    else
                        us = run.forced.lock_cycle * reference_period / 1e-6;
                    if (run.retries == 0)
                        ++unforced;
                    most_retries = std::max(most_retries, run.retries);
                    if (us > worst || worst_case.empty()) {
                        worst = us;
                        std::ostringstream text;
                        text << "map_offset " << map + error << ", start phase " << phase << ".5/" << retry_phases
                             << ", fault from relock " << run.first_forced << " on ILFD code " << run.plain.ilfd_code
                             << " over " << run.forced_relocks << (run.forced_relocks == 1 ? " relock" : " relocks")
                             << " with " << run.false_locks << " called false, " << run.retries << (run.retries == 1 ? " retry" : " retries") << ", ending in state "
                             << run.forced.state << (run.forced.cal_fail ? " with cal_fail" : "") << " at band "
                             << run.forced.band << ", ILFD code " << run.forced.ilfd_code << ", "
                             << fixed(run.plain.lock_cycle * reference_period / 1e-6, 2) << " us without the fault";
                        worst_case = text.str();
                    }
                }
            failures += channel_failures;
            out << "# N2 = " << channel << ": worst cold start with a forced retry " << fixed(worst, 2) << " us ("
                << worst_case << "), " << channel_failures << " of " << 5 * retry_phases << " starts without a held lock\n";
            lock_times.push_back(worst);
        }
        out << "# retry_lock_us is the slowest of the same cold starts at " << retry_phases
            << " start phases, each run again with the ILFD dividing by 3, from the low end of its divide-by-2 "
               "range to 1.5 times its high end, from the relock whose check ended the search without the fault "
               "until the logic counts a retry. a start that never holds lock counts as its "
            << fixed(cold_start_cycles * reference_period / 1e-6, 0) << " us run\n";
        out << "# at most " << most_retries << (most_retries == 1 ? " retry" : " retries") << " in a start with the fault\n";
        if (unforced)
            out << "# " << unforced << " of these starts had no retry, so the fault did not force one\n";
        if (unlocked)
            out << "# " << unlocked << " of these starts held no lock without the fault, so none could be forced, and each counts as a failure\n";
        figure(out, "retry_failures", failures);
        figure(out, "retry_unforced", unforced);
        figure(out, "retry_lock_us", largest(lock_times));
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
        if (locked > top || locked < bottom) {
            out << "# drift: 8.0 GHz lies at band " << fixed(locked, 2) << ", outside the DCO's range, so the lock counts as lost\n";
            figure(out, "drift_lost_lock", 1);
            return;
        }
        const double band_fraction = fine_gain(blocks, static_cast<int>(std::lround(locked)), 128) *
                                     blocks.band_step_codes / (32 * reference_frequency);
        bool lost = false;
        for (double sign : {-1.0, 1.0}) {
            const double room = sign < 0 ? top - locked - drift_margin : locked - bottom - drift_margin;
            const double size = std::min(drift_bands, room);
            // a DCO locked within a band of its range's end cannot follow a drift that way, which
            // is the design's failure and not the bench's
            if (size < 1.0) {
                out << "# drift " << (sign < 0 ? "down" : "up") << ": only " << fixed(std::max(room, 0.0), 2)
                    << " bands of room beyond the lock at band " << fixed(locked, 2) << ", so the lock counts as lost\n";
                lost = true;
                continue;
            }
            const double drift = size * band_fraction / (drift_cycles * reference_period);
            DriftRun run;
            try {
                run = drift_run(blocks, map, sign * drift, drift_cycles);
            } catch (const NoLock& error) {
                out << "# " << error.what() << ", so the lock counts as lost\n";
                lost = true;
                continue;
            }
            out << "# drift " << (sign < 0 ? "down" : "up") << " by " << fixed(size, 2) << " bands over "
                << drift_cycles * reference_period * 1e6 << " us: band " << run.first_band << " to " << run.last_band
                << " in " << run.band_steps << " steps, worst phase error " << fixed(run.worst_error * 1e12, 1)
                << " ps, lock " << (run.lost_lock ? "lost" : "held") << "\n";
            // a fine bank wide enough to take the whole drift leaves the band stepping untested,
            // so that case fails rather than passes
            if (run.band_steps == 0) {
                out << "# drift " << (sign < 0 ? "down" : "up") << " made no band step, so the case counts as lost\n";
                lost = true;
                continue;
            }
            lost = lost || run.lost_lock;
        }
        figure(out, "drift_lost_lock", lost ? 1 : 0);
    });

    part("speed", [&] {
        figure(out, "model_cpu_s_per_us", simulated_seconds_per_microsecond());
    });
    return complete;
}

void write_plot_data(const Blocks& blocks, const std::string& folder)
{
    const int n2 = 16;
    const int map = logic_constants().map_offset;
    const double carrier = 2.0 * n2 * reference_frequency;

    // cold start from the logic's own map_offset
    RunOptions options;
    options.n2 = n2;
    options.map_offset = map;
    options.write_map_offset = true;
    const ColdStartTrace trace = cold_start_trace(blocks, options, cold_start_cycles, 500);
    if (trace.lock_cycle < 0)
        throw NoLock("the cold start at N2 = 16 holds no lock within " + std::to_string(cold_start_cycles) + " cycles");
    std::ofstream start_file(folder + "/cold_start.txt");
    start_file << "# cold start at " << blocks.corner << ", N2 = 16, map_offset " << map
               << ", start phase 0, lock held from cycle " << trace.lock_cycle << " ("
               << fixed(trace.lock_cycle * reference_period * 1e6, 3) << " us)\n";
    // div_held marks a cycle after one with sync set, whose phase error the model leaves at zero
    start_file << "# time_us dco_ghz phase_error_ps dco_en state band fine ilfd_code locked div_held\n";
    for (std::size_t k = 0; k < trace.records.size(); ++k) {
        const CycleRecord& record = trace.records[k];
        const bool held = k == 0 || trace.records[k - 1].logic.sync;
        start_file << fixed(record.time * 1e6, 4) << " " << fixed(record.dco / 1e9, 6) << " "
                   << fixed(record.error * 1e12, 3) << " " << record.logic.dco_en << " " << record.logic.state << " "
                   << record.logic.band << " " << record.logic.fine << " " << record.logic.ilfd_code << " "
                   << record.logic.locked << " " << held << "\n";
    }
    if (!start_file)
        throw Error("cannot write " + folder + "/cold_start.txt");

    // the same loop, channel and split as the jitter figures of the report
    const StepFit fit = step_fit(blocks, n2, map);
    const JitterSplit split = jitter_split(blocks, n2, map, 1);
    const JitterRun& total = split.all;
    const auto sources = noise_sources(blocks, fit.loop, n2, total.band, total.fine);
    const auto parts = jitter_breakdown(blocks, fit.loop, n2, total.band, total.fine, 10e3, 125e6);
    const double to_phase = 2 * 3.14159265358979323846 * carrier;
    std::ofstream noise_file(folder + "/noise.txt");
    noise_file << "# phase noise at " << fixed(carrier / 1e9, 3) << " GHz, " << blocks.corner << ", band " << total.band
               << ", fine " << total.fine << ", linear model on the fitted loop\n";
    double sum = 0.0;
    for (const auto& part : parts) {
        noise_file << "# jitter " << part.source << ": " << fixed(part.jitter * 1e12, 3) << " ps\n";
        sum += part.jitter * part.jitter;
    }
    noise_file << "# jitter sum of squares: " << fixed(std::sqrt(sum) * 1e12, 3) << " ps\n";
    noise_file << "# time-domain none: " << fixed(split.none.jitter * 1e12, 3) << " ps\n";
    for (const auto& alone : split.alone)
        noise_file << "# time-domain " << alone.source << ": " << fixed(alone.run.jitter * 1e12, 3) << " ps\n";
    noise_file << "# time-domain every source: " << fixed(total.jitter * 1e12, 3) << " ps\n";
    noise_file << "# time-domain none, undithered: " << fixed(split.undithered_none.jitter * 1e12, 3) << " ps\n";
    noise_file << "# time-domain every source, undithered: " << fixed(split.undithered_all.jitter * 1e12, 3)
               << " ps\n";
    auto tone_line = [&](const char* label, const JitterRun& run) {
        const Level level = largest_level(run);
        noise_file << "# " << label << ": " << (level.tone.found ? "" : "below ") << fixed(level.dbc, 2) << " dBc at "
                   << fixed(level.frequency / 1e6, 4) << " MHz\n";
    };
    tone_line("largest tone", split.none);
    tone_line("largest tone, undithered", split.undithered_none);
    noise_file << "# offset_hz, then L(f) in dBc/Hz of each source in the order above and of their sum\n";
    const int points = 400;
    for (int k = 0; k <= points; ++k) {
        const double f = 10e3 * std::pow(125e6 / 10e3, static_cast<double>(k) / points);
        double all = 0.0;
        noise_file << f;
        for (const auto& source : sources) {
            const double density = source.density(f);
            all += density;
            noise_file << " " << 10 * std::log10(density * to_phase * to_phase / 2);
        }
        noise_file << " " << 10 * std::log10(all * to_phase * to_phase / 2) << "\n";
    }
    if (!noise_file)
        throw Error("cannot write " + folder + "/noise.txt");

    // the periodograms the tones come from, as the largest bin of each of points log-spaced groups
    auto write_periodogram = [&](const std::string& name, const JitterRun& run, const char* title) {
        const Spectrum spectrum = periodogram(run.output, reference_frequency);
        std::ofstream file(folder + "/" + name);
        file << "# periodogram of the time-domain run with no random source, " << title << ", at " << blocks.corner
             << ", " << run.output.size() << " reference cycles, Blackman-Harris window, "
             << fixed(spectrum.frequency[1], 1) << " Hz bins, the largest bin of each of " << points
             << " log-spaced groups\n# offset_hz L(f) in dBc/Hz\n";
        std::size_t bin = 1;
        for (int k = 0; k < points; ++k) {
            const double high = 10e3 * std::pow(125e6 / 10e3, static_cast<double>(k + 1) / points);
            std::size_t peak = 0;
            for (; bin < spectrum.frequency.size() && spectrum.frequency[bin] <= high; ++bin)
                if (spectrum.frequency[bin] >= 10e3 && (!peak || spectrum.density[bin] > spectrum.density[peak]))
                    peak = bin;
            if (peak && spectrum.density[peak] > 0)
                file << spectrum.frequency[peak] << " "
                     << 10 * std::log10(spectrum.density[peak] * to_phase * to_phase / 2) << "\n";
        }
        if (!file)
            throw Error("cannot write " + folder + "/" + name);
    };
    write_periodogram("periodogram.txt", split.none, "the TDC dithered");
    write_periodogram("limit_cycle.txt", split.undithered_none, "the dither off");
}

}
