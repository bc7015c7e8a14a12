#include "run.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iomanip>
#include <map>
#include <optional>
#include <ostream>

namespace model {

namespace {

constexpr int reset_cycles = 4;
constexpr int centre_cycles = 16;
constexpr int lock_hold = 100;
constexpr int start_state = 2;
constexpr int check_state = 6;
constexpr int track_state = 7;
constexpr int settle_cycles = 1500;
constexpr double step_size = 30e-12;
constexpr int step_cycles = 160;
constexpr int step_repeats = 32;
constexpr std::size_t jitter_samples = 1 << 18;
constexpr std::size_t jitter_segment = 1 << 16;
constexpr double jitter_low = 10e3;
constexpr double jitter_high = 125e6;

std::clock_t simulated_clock = 0;
long simulated_cycles = 0;
std::optional<Gains> written_gains;
std::map<int, int> centre_codes;

RunOptions centred(RunOptions options)
{
    if (options.dtc_centre < 0) {
        auto found = centre_codes.find(options.n2);
        if (found == centre_codes.end())
            found = centre_codes.emplace(options.n2, dither_off_code(*verilated_logic(), options.n2)).first;
        options.dtc_centre = found->second;
    }
    return options;
}

// a loop with its own logic, counting the CPU time of every cycle it runs
struct Session {
    std::unique_ptr<Logic> logic;
    Loop loop;
    std::clock_t started;

    Session(const Blocks& blocks, const RunOptions& options)
        : logic(verilated_logic()), loop(blocks, *logic, centred(options)), started(std::clock())
    {
    }

    ~Session() { simulated_clock += std::clock() - started; }

    CycleRecord step()
    {
        ++simulated_cycles;
        return loop.step();
    }
};

void start(Session& session, const RunOptions& options)
{
    session.loop.reset(reset_cycles);
    if (!options.dither)
        session.logic->write_register(register_dtc_control, dither_off);
    if (options.write_map_offset)
        session.logic->write_register(register_map_offset, options.map_offset & 0x3f);
    const std::optional<Gains> gains = options.write_gains ? std::optional<Gains>(options.gains) : written_gains;
    if (gains) {
        session.logic->write_register(register_kp, gains->kp_at_16);
        session.logic->write_register(register_ki, gains->ki_at_16);
    }
    // a write of N2 restarts the search, so it comes last
    session.logic->write_register(register_n2, options.n2);
}

// lock_cycle of the flags so far, counted as they come: rescanning every flag each
// cycle costs the square of a run's length, 0.15 s for a start that never locks
class HeldLock {
public:
    int add(bool locked)
    {
        run_ = locked ? run_ + 1 : 0;
        if (found_ < 0 && run_ == lock_hold)
            found_ = cycles_ - lock_hold + 1;
        ++cycles_;
        return found_;
    }

private:
    int cycles_ = 0;
    int run_ = 0;
    int found_ = -1;
};

// cycles counted from reset release; lock must hold lock_hold cycles after it is declared
int run_to_lock(Session& session, int max_cycles, CycleRecord* last = nullptr)
{
    HeldLock held;
    for (int k = 0; k < max_cycles; ++k) {
        const CycleRecord record = session.step();
        if (last)
            *last = record;
        const int found = held.add(record.logic.locked);
        if (found >= 0)
            return found;
    }
    return -1;
}

}

int dither_off_code(Logic& logic, int n2)
{
    LogicInputs inputs;
    for (int k = 0; k < reset_cycles; ++k) {
        logic.rising(inputs);
        logic.falling(inputs);
    }
    inputs.rst_n = true;
    logic.write_register(register_dtc_control, dither_off);
    logic.write_register(register_n2, n2);
    for (int k = 0; k < centre_cycles; ++k) {
        logic.rising(inputs);
        logic.falling(inputs);
    }
    const int code = logic.outputs().dtc_code;
    if (code <= 0 || code >= dtc_codes - 1)
        throw Error("the logic puts out DTC code " + std::to_string(code) + " with the dither off, at an end of the range");
    return code;
}

void write_gains(const Gains& gains)
{
    written_gains = gains;
}

LogicConstants logic_constants()
{
    auto logic = verilated_logic();
    LogicInputs inputs;
    for (int k = 0; k < 2 * reset_cycles; ++k) {
        inputs.rst_n = k >= reset_cycles;
        logic->rising(inputs);
        logic->falling(inputs);
    }
    LogicConstants constants;
    constants.map_offset = static_cast<std::int16_t>(logic->read_register(register_map_offset));
    constants.gains = {logic->read_register(register_kp), logic->read_register(register_ki)};
    constants.fd_gain_at_16 = logic->read_register(register_fd_gain);
    constants.band_gain_at_16 = logic->read_register(register_band_gain);
    constants.ratio = logic->read_register(register_ratio) / ratio_unit;
    if (constants.gains.kp_at_16 <= 0 || constants.gains.ki_at_16 <= 0)
        throw Error("the logic reads back gains of zero after reset");
    if (!(constants.ratio > 0))
        throw Error("the logic reads back a DTC ratio of zero after reset");
    return constants;
}

Gains reset_gains()
{
    return logic_constants().gains;
}

double reset_ratio()
{
    return logic_constants().ratio;
}

Gains gains_in_use(const LogicConstants& constants)
{
    return written_gains ? *written_gains : constants.gains;
}

int ideal_map_offset(const Blocks& blocks)
{
    double sum = 0.0;
    int count = 0;
    for (int code = 0; code < ilfd_codes; ++code) {
        try {
            sum += band_of_frequency(blocks, 2 * blocks.ilfd_free[code]) - 2 * code;
            ++count;
        } catch (const Error&) {
        }
    }
    if (!count)
        throw Error("no ILFD code has a free-running frequency that the DCO reaches at twice");
    return static_cast<int>(std::lround(sum / count));
}

ColdStart cold_start(const Blocks& blocks, const RunOptions& options, int max_cycles)
{
    Session session(blocks, options);
    start(session, options);
    CycleRecord last;
    ColdStart result;
    result.lock_cycle = run_to_lock(session, max_cycles, &last);
    result.cal_fail = last.logic.cal_fail;
    result.state = last.logic.state;
    result.band = last.logic.band;
    result.fine = last.logic.fine;
    result.ilfd_code = last.logic.ilfd_code;
    result.dco = last.dco;
    result.retries = (session.logic->read_register(register_status) >> 2) & 3;
    return result;
}

RetryStart retry_start(const Blocks& blocks, const RunOptions& options, int max_cycles)
{
    RetryStart run;

    // the relock that ended the search, the last one started before the held lock
    {
        Session session(blocks, options);
        start(session, options);
        HeldLock held;
        int relocks = 0, state = -1;
        CycleRecord record;
        for (int k = 0; k < max_cycles && run.plain.lock_cycle < 0; ++k) {
            record = session.step();
            if (record.logic.state == start_state && state != start_state)
                ++relocks;
            state = record.logic.state;
            run.plain.lock_cycle = held.add(record.logic.locked);
        }
        run.plain.state = record.logic.state;
        run.plain.band = record.logic.band;
        run.plain.ilfd_code = record.logic.ilfd_code;
        if (run.plain.lock_cycle < 0)
            return run;
        run.first_forced = relocks - 1;
    }

    RunOptions forced = options;
    forced.third_relock = run.first_forced;
    Session session(blocks, forced);
    start(session, forced);
    HeldLock held;
    CycleRecord record, last;
    for (int k = 0; k < max_cycles && run.forced.lock_cycle < 0; ++k) {
        record = session.step();
        if (record.third_forced && !last.third_forced)
            ++run.forced_relocks;
        // a check left for anything but tracking called the lock false
        if (last.third_forced && last.logic.state == check_state && record.logic.state != track_state)
            ++run.false_locks;
        last = record;
        run.forced.lock_cycle = held.add(record.logic.locked);
    }
    run.forced.cal_fail = record.logic.cal_fail;
    run.forced.state = record.logic.state;
    run.forced.band = record.logic.band;
    run.forced.fine = record.logic.fine;
    run.forced.ilfd_code = record.logic.ilfd_code;
    run.forced.dco = record.dco;
    run.retries = (session.logic->read_register(register_status) >> 2) & 3;
    return run;
}

ColdStartTrace cold_start_trace(const Blocks& blocks, const RunOptions& options, int max_cycles, int after_lock)
{
    Session session(blocks, options);
    start(session, options);
    ColdStartTrace trace;
    HeldLock held;
    for (int k = 0; k < max_cycles; ++k) {
        trace.records.push_back(session.step());
        if (trace.lock_cycle < 0)
            trace.lock_cycle = held.add(trace.records.back().logic.locked);
        else if (k >= trace.lock_cycle + lock_hold + after_lock)
            break;
    }
    return trace;
}

StepFit step_fit(const Blocks& blocks, int n2, int map_offset, const Gains* gains)
{
    std::vector<double> mean(step_cycles, 0.0);
    for (int repeat = 0; repeat < step_repeats; ++repeat) {
        RunOptions options;
        options.n2 = n2;
        options.start_phase = (repeat + 0.5) / step_repeats;
        options.map_offset = map_offset;
        options.write_map_offset = true;
        if (gains) {
            options.gains = *gains;
            options.write_gains = true;
        }
        Session session(blocks, options);
        start(session, options);
        if (run_to_lock(session, cold_start_cycles) < 0)
            throw NoLock("N2 = " + std::to_string(n2) + ": no lock before the step response");
        double baseline = 0.0;
        for (int k = 0; k < settle_cycles; ++k) {
            const double e = session.step().error;
            if (k >= settle_cycles - 256)
                baseline += e / 256;
        }
        session.loop.shift_reference(-step_size);
        session.step();
        for (int k = 0; k < step_cycles; ++k)
            mean[k] += (session.step().error - baseline) / step_repeats;
    }
    StepFit fit;
    fit.error = mean;
    fit.loop = fit_step(mean, step_size);
    fit.response = response(fit.loop);
    return fit;
}

JitterRun jitter_run(const Blocks& blocks, int n2, int map_offset, const Sources& sources, std::uint64_t seed,
                     bool dither)
{
    RunOptions options;
    options.dither = dither;
    options.n2 = n2;
    options.start_phase = 0.25;
    options.map_offset = map_offset;
    options.write_map_offset = true;
    options.sources = sources;
    options.seed = seed;
    options.noise_cycles = cold_start_cycles + settle_cycles + static_cast<int>(jitter_samples);
    Session session(blocks, options);
    start(session, options);
    if (run_to_lock(session, cold_start_cycles) < 0)
        throw NoLock("N2 = " + std::to_string(n2) + ": no lock before the jitter run");
    CycleRecord record;
    for (int k = 0; k < settle_cycles; ++k)
        record = session.step();
    JitterRun run;
    run.band = record.logic.band;
    run.fine = record.logic.fine;
    std::vector<double> output;
    int lost = 0;
    for (std::size_t k = 0; k < jitter_samples; ++k) {
        record = session.step();
        output.push_back(record.output_error);
        lost += record.logic.locked ? 0 : 1;
    }
    if (lost)
        throw NoLock("N2 = " + std::to_string(n2) + ": lock lost during the jitter run");
    run.jitter = rms_jitter(output, reference_frequency, jitter_low, jitter_high, jitter_segment);
    run.ratio = session.logic->read_register(register_ratio) / ratio_unit;
    run.output = std::move(output);
    return run;
}

JitterSplit jitter_split(const Blocks& blocks, int n2, int map_offset, std::uint64_t seed)
{
    Sources thermal, flicker, reference, edges, dtc;
    thermal.dco_thermal = true;
    flicker.dco_flicker = true;
    reference.reference = true;
    edges.edges = true;
    dtc.dtc = true;
    const Sources every{true, true, true, true, true};

    JitterSplit split;
    split.all = jitter_run(blocks, n2, map_offset, every, seed);
    split.none = jitter_run(blocks, n2, map_offset, Sources{}, seed);
    const std::pair<const char*, Sources> alone[] = {{"dco thermal", thermal},
                                                     {"dco flicker", flicker},
                                                     {"reference", reference},
                                                     {"edges", edges},
                                                     {"dtc", dtc}};
    for (const auto& [name, sources] : alone)
        split.alone.push_back({name, jitter_run(blocks, n2, map_offset, sources, seed)});
    split.undithered_all = jitter_run(blocks, n2, map_offset, every, seed, false);
    split.undithered_none = jitter_run(blocks, n2, map_offset, Sources{}, seed, false);
    return split;
}

double power_difference(double a, double b)
{
    const double difference = a * a - b * b;
    return std::copysign(std::sqrt(std::fabs(difference)), difference);
}

DriftRun drift_run(const Blocks& blocks, int map_offset, double drift, int cycles)
{
    RunOptions options;
    options.n2 = 16;
    options.start_phase = 0.5;
    options.map_offset = map_offset;
    options.write_map_offset = true;
    Session session(blocks, options);
    start(session, options);
    DriftRun run;
    if (run_to_lock(session, cold_start_cycles) < 0)
        throw NoLock("drift case: no lock before the drift starts");
    CycleRecord record = session.step();
    run.first_band = record.logic.band;
    run.last_band = record.logic.band;
    session.loop.set_drift(drift);
    double worst = 0.0;
    for (int k = 0; k < cycles; ++k) {
        record = session.step();
        if (!record.logic.locked)
            run.lost_lock = true;
        worst = std::max(worst, std::fabs(record.error));
        if (record.logic.band != run.last_band)
            ++run.band_steps;
        run.last_band = record.logic.band;
    }
    run.worst_error = worst;
    return run;
}

// KI has a coarse step of 1/256 code, so the linear model picks the whole KI whose
// 5 MHz KP gives the damping nearest the target, and the fitted step response of the
// logic itself then corrects KP
GainSearch find_gains(const Blocks& blocks, double bandwidth, double zeta, int map_offset)
{
    const int n2 = 16;
    const double f = 2.0 * n2 * reference_frequency;
    const double position = band_of_frequency(blocks, f);
    const int band = static_cast<int>(std::lround(position));
    const double fine = std::clamp(128.0 + (position - band) * blocks.band_step_codes, 0.0, 255.0);
    const double per_code = fine_gain(blocks, band, fine) / (blocks.tdc_step * f * reference_frequency);

    auto alpha_for = [&](double beta, double target) {
        double low = 1e-3, high = 0.5;
        for (int k = 0; k < 60; ++k) {
            const double mid = std::sqrt(low * high);
            (response({mid, beta}).bandwidth < target ? low : high) = mid;
        }
        return std::sqrt(low * high);
    };

    GainSearch search;
    double best = 1e9;
    for (int ki = 1; ki <= 64; ++ki) {
        const double beta = ki * per_code / 256;
        double alpha = 0.0;
        try {
            alpha = alpha_for(beta, bandwidth);
        } catch (const Error&) {
            continue;
        }
        const double miss = std::fabs(damping({alpha, beta}) - zeta);
        if (miss < best) {
            best = miss;
            search.linear = {static_cast<int>(std::lround(alpha / per_code * 256)), ki};
        }
    }
    if (best > 1e8)
        throw Error("no whole KI gives the bandwidth");

    Gains gains = search.linear;
    for (int iteration = 0; iteration < 3; ++iteration) {
        const StepFit fit = step_fit(blocks, n2, map_offset, &gains);
        search.gains = gains;
        search.fit = fit;
        const double ratio = bandwidth / fit.response.bandwidth;
        if (std::fabs(ratio - 1) < 0.02)
            break;
        gains.kp_at_16 = static_cast<int>(std::lround(gains.kp_at_16 * ratio));
    }
    return search;
}

double simulated_seconds_per_microsecond()
{
    if (!simulated_cycles)
        throw Error("no cycle has been simulated");
    const double cpu = static_cast<double>(simulated_clock) / CLOCKS_PER_SEC;
    return cpu / (simulated_cycles * reference_period / 1e-6);
}

}
