#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <random>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int taps = 16;
constexpr int start_state = 2;
constexpr int check_state = 6;
constexpr int status_register = 0x8;

double fraction(double phase)
{
    return phase - std::floor(phase);
}

}

Loop::Loop(const Blocks& blocks, Logic& logic, const RunOptions& options)
    : blocks_(blocks), logic_(logic), options_(options)
{
    if (options.n2 < 10 || options.n2 > 16)
        throw Error("N2 must be 10 to 16");
    if (blocks.dtc_delay.size() != dtc_codes)
        throw Error("the loop needs the DTC's delay at every code");
    if (options.dtc_centre < 0 || options.dtc_centre >= dtc_codes)
        throw Error("the loop needs the DTC code of the logic with the dither off");
    dtc_centre_delay_ = blocks.dtc_delay[options.dtc_centre];
    f_carrier_ = 2.0 * options.n2 * reference_frequency;
    const std::size_t count = static_cast<std::size_t>(std::max(options.noise_cycles, 0)) + 2;
    const Sources& s = options.sources;
    const double to_time = 1.0 / (2 * pi * f_carrier_);
    if (options.noise_cycles > 0 && (s.dco_thermal || s.dco_flicker))
        dco_noise_ = shaped_noise(
            [&](double f) { return 2 * dco_noise(blocks, f_carrier_, f, s.dco_thermal, s.dco_flicker) * to_time * to_time; },
            reference_frequency, count, options.seed * 4 + 1);
    if (options.noise_cycles > 0 && s.reference) {
        const double t = 1.0 / (2 * pi * reference_frequency);
        reference_noise_ = shaped_noise([&](double f) { return 2 * reference_noise(f) * t * t; }, reference_frequency,
                                        count, options.seed * 4 + 2);
    }
    if (options.noise_cycles > 0 && s.edges) {
        std::mt19937_64 generator(options.seed * 4 + 3);
        std::normal_distribution<double> normal(0.0, blocks.edge_jitter);
        edge_noise_.resize(count);
        for (auto& x : edge_noise_)
            x = normal(generator);
    }
    if (options.noise_cycles > 0 && s.dtc) {
        std::mt19937_64 generator(options.seed * 4 + 4);
        std::normal_distribution<double> normal(0.0, blocks.dtc_noise);
        dtc_noise_.resize(count);
        for (auto& x : dtc_noise_)
            x = normal(generator);
    }

    // start phases of the ring, the divider by 2 and the counter
    dco_phase_ = options.start_phase;
    ilfd_phase_ = options.start_phase;
    div_phase_ = options.start_phase;
}

void Loop::shift_reference(double delay)
{
    reference_shift_ += delay;
}

// a relative drift of the ring's frequency per second, from now on
void Loop::set_drift(double drift)
{
    options_.drift = drift;
    options_.drift_start = time_;
}

// the random delay of this reference edge, at the TDC and the lock window, with the DTC
// at its centre code
double Loop::noise_shift() const
{
    const std::size_t k = static_cast<std::size_t>(cycle_);
    return (k < edge_noise_.size() ? edge_noise_[k] : 0.0) + (k < dtc_noise_.size() ? dtc_noise_[k] : 0.0);
}

// ref_d against the reference edge delayed by the DTC at its centre code, so a set point
// keeps its meaning
double Loop::sample_shift() const
{
    return noise_shift() + blocks_.dtc_delay[dtc_code_] - dtc_centre_delay_;
}

// the analog outputs at a reference edge: TDC taps, lock window, divq phases
LogicInputs Loop::sample()
{
    LogicInputs in;
    in.rst_n = true;
    const double jitter = sample_shift();

    // tap j holds div as it was tau_j before the sample, so eight ones read at the set point
    std::uint16_t q = 0;
    for (int j = 0; j < taps; ++j) {
        const double tau = blocks_.tdc_setpoint + (j - 7.5) * blocks_.tdc_step;
        const double phase = div_phase_ - (tau - jitter) * div_rate_;
        if (fraction(phase) < 0.5)
            q |= static_cast<std::uint16_t>(1u << j);
    }
    in.q = q;

    double offset = 1.0;
    if (div_rate_ > 0) {
        const double since = fraction(div_phase_) / div_rate_ + jitter;
        const double until = (1.0 - fraction(div_phase_)) / div_rate_ - jitter;
        offset = since <= until ? since : -until;
    }
    const double distance = std::fabs(offset - blocks_.window_centre);
    in.in1 = distance < blocks_.window_dt;
    in.in2 = distance < blocks_.window_dt2;

    const long count = static_cast<long>(std::floor(div_phase_));
    const long quarter = ((count % 4) + 4) % 4;
    in.divq_i = quarter < 2;
    in.divq_q = quarter == 1 || quarter == 2;

    // duty detector: the corrector's code moves the duty across 50 % at mid range,
    // and the chop swaps the comparator's inputs
    in.cmp_q = (out_.dcc_code >= 16) != out_.det_chop;
    return in;
}

void Loop::reset(int cycles)
{
    if (cycles < 2)
        throw Error("reset must span at least two reference edges");
    LogicInputs in;
    in.rst_n = false;
    for (int k = 0; k < cycles; ++k) {
        logic_.rising(in);
        logic_.falling(in);
    }
    out_ = logic_.outputs();
    dtc_code_ = std::clamp(out_.dtc_code, 0, dtc_codes - 1);
}

CycleRecord Loop::step()
{
    const std::size_t k = static_cast<std::size_t>(cycle_);
    auto noise_at = [](const std::vector<double>& v, std::size_t i) { return i < v.size() ? v[i] : 0.0; };

    CycleRecord record;
    record.cycle = cycle_;
    record.time = time_;
    const LogicInputs in = sample();
    const double jitter = noise_shift();
    if (div_rate_ > 0) {
        const double since = fraction(div_phase_) / div_rate_ + jitter;
        const double until = (1.0 - fraction(div_phase_)) / div_rate_ - jitter;
        record.error = (since <= until ? since : -until) - blocks_.tdc_setpoint;
    }
    const double nominal = time_ - noise_at(reference_noise_, k) - reference_shift_;
    record.output_error = dco_phase_ / f_carrier_ - nominal;

    logic_.rising(in);
    out_ = logic_.outputs();
    logic_.falling(in);
    dtc_code_ = std::clamp(logic_.outputs().dtc_code, 0, dtc_codes - 1);

    // next reference edge
    const double next = (cycle_ + 1) * reference_period + noise_at(reference_noise_, k + 1) + reference_shift_;
    const double interval = next - time_;
    const double dco_noise_step = noise_at(dco_noise_, k + 1) - noise_at(dco_noise_, k);
    advance(interval, dco_noise_step);

    record.logic = out_;
    record.ilfd = mode_;
    record.dco = dco_;
    record.third_forced = third_forced_;
    time_ = next;
    ++cycle_;
    return record;
}

// the codes registered on this edge hold until the next one
void Loop::advance(double interval, double noise)
{
    const int n2 = out_.n + 1;
    dco_ = dco_frequency(blocks_, out_.band, out_.fine) * (1.0 + options_.drift * (time_ - options_.drift_start));

    // relocks run from START (2) to CHECK (6)
    const bool relocking = out_.state >= start_state && out_.state <= check_state;
    if (out_.state == start_state && last_state_ != start_state)
        ++relocks_;
    last_state_ = out_.state;
    if (options_.third_relock >= 0 && relocks_ - 1 >= options_.third_relock && !retried_)
        retried_ = (logic_.read_register(status_register) >> 2 & 3) != 0;
    const bool forced = relocking && options_.third_relock >= 0 && relocks_ - 1 >= options_.third_relock && !retried_;
    third_forced_ = forced;

    double dco_step = 0.0, ilfd_step = 0.0;
    if (out_.dco_en) {
        dco_step = dco_ * (interval + noise);
        const int code = std::clamp(out_.ilfd_code, 0, ilfd_codes - 1);
        if (forced && dco_ >= blocks_.ilfd_half_low[code] && dco_ <= 1.5 * blocks_.ilfd_half_high[code])
            mode_ = IlfdMode::third;
        else
            mode_ = ilfd_mode(blocks_, out_.ilfd_code, dco_);
    } else {
        mode_ = IlfdMode::free_running;
    }
    switch (mode_) {
    case IlfdMode::half:
        ilfd_step = dco_step / 2;
        break;
    case IlfdMode::third:
        ilfd_step = dco_step / 3;
        break;
    case IlfdMode::free_running:
        ilfd_step = blocks_.ilfd_free[std::clamp(out_.ilfd_code, 0, ilfd_codes - 1)] * interval;
        break;
    }
    dco_phase_ += dco_step;
    ilfd_phase_ += ilfd_step;

    // sync holds the counter, which restarts from the start phase on release
    if (out_.sync) {
        div_phase_ = options_.start_phase;
        div_rate_ = 0.0;
    } else {
        div_phase_ += ilfd_step / n2;
        div_rate_ = ilfd_step / n2 / interval;
    }
}

}
