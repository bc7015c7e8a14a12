#include "tdc.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <iostream>
#include <utility>

namespace bench {

namespace {

// one sample a nanosecond; the samplers precharge in the half period with ref low
constexpr double sample_period = 1e-9;
constexpr double first_edge = 0.5e-9;
constexpr double sample_delay = 0.4e-9;
constexpr double reference_edge = 30e-12;
constexpr double div_edge = 15e-12;

// the DTC's delay at the logic's code is about 0.4 ns at tt and a third more at ss. a sampling
// edge less than 0.2 ns ahead of the next ref_in edge would still be read apart from it
constexpr double longest_lag = 0.8e-9;

// the first edge is a dummy that sets every latch before the samples count. lag is the
// DTC's delay from ref to ref_d as far as it is known, by which the samplers decide later
std::string tdc_deck(const Corner& corner, const std::vector<double>& offsets, const std::string& data, double lag,
                     const std::string& extra = "")
{
    const double vdd = corner.vdd;
    const std::size_t count = offsets.size() + 1;
    auto edge_time = [](std::size_t k) { return first_edge + k * sample_period; };

    std::string deck = preamble(corner, "tdc and lock window transfer", false);
    deck += tdc_options();
    deck += "Vref_s ref_s 0 pwl(0 0";
    for (std::size_t k = 0; k < count; ++k) {
        const double t = edge_time(k);
        deck += "\n+ " + number(t - reference_edge / 2) + " 0 " + number(t + reference_edge / 2) + " " + number(vdd);
        deck += " " + number(t + sample_period / 2 - reference_edge / 2) + " " + number(vdd) + " " +
                number(t + sample_period / 2 + reference_edge / 2) + " 0";
    }
    deck += ")\nRref ref_s ref_in 100\n";

    deck += "Vdiv_s div_s 0 pwl(0 0";
    for (std::size_t k = 0; k < count; ++k) {
        const double t = edge_time(k) - (k == 0 ? 0.0 : offsets[k - 1]);
        deck += "\n+ " + number(t - div_edge / 2) + " 0 " + number(t + div_edge / 2) + " " + number(vdd);
        deck += " " + number(t + sample_period / 2 - div_edge / 2) + " " + number(vdd) + " " +
                number(t + sample_period / 2 + div_edge / 2) + " 0";
    }
    deck += ")\nXdrv1 div_s div_b vbench 0 bench_inv\nXdrv2 div_b div vbench 0 bench_inv\n";

    deck += phase_detector(corner);

    const double stop = edge_time(count - 1) + sample_period * 0.6 + lag;
    deck += ".control\nset num_threads=1\ntran 1p " + number(stop) + " 0 MAXSTEP uic\n";
    deck += "wrdata " + data + " v(ref_in) v(div) v(in1) v(in2)";
    for (int k = 0; k < 16; ++k)
        deck += " v(q" + std::to_string(k) + ")";
    deck += extra + " v(ref) v(ref_d)\necho loop_deck_done\n.endc\n.end\n";
    return deck;
}

// a sample's offset, the delay of the bench's div driver and the level of every signal after
// v(div) in the deck's wrdata line: in1, in2, q0 to q15 and any extra signals, read after the
// sampling edge at ref_d
struct Record {
    double offset = 0.0;
    double drive_delay = 0.0;
    std::vector<int> levels;
};

// a sample near a threshold leaves a sampler metastable, and its late regeneration stops
// Newton at 10 and 20 ps steps, so the staircases run at 5 ps
std::vector<Record> run_records(const Corner& corner, const std::string& stem, const std::vector<double>& offsets,
                                double lag, const std::string& extra = "", std::size_t extra_count = 0)
{
    simulate(corner, stem, tdc_deck(corner, offsets, stem + ".txt", lag, extra), 5e-12);
    const double stop = first_edge + offsets.size() * sample_period + sample_period * 0.6 + lag;
    meas::Waveform wave = waveform(corner, stem + ".txt", stop);
    const std::size_t count = 18 + extra_count;
    if (wave.signals.size() != 4 + count)
        throw Failure(stem + ": " + std::to_string(wave.signals.size()) + " signals written, not " +
                      std::to_string(4 + count));
    const double half = corner.vdd / 2;
    auto ref_edges = rising(wave, 0, half);
    auto div_edges = rising(wave, 1, half);
    auto sampling_edges = rising(wave, static_cast<int>(3 + count), half);

    std::vector<Record> records;
    for (std::size_t k = 1; k <= offsets.size(); ++k) {
        const double nominal = first_edge + k * sample_period;
        auto ref_at = std::lower_bound(ref_edges.begin(), ref_edges.end(), nominal - 0.2e-9);
        if (ref_at == ref_edges.end() || *ref_at > nominal + 0.2e-9)
            throw Failure(stem + ": no ref_in edge near sample " + std::to_string(k));
        auto sampling_at = std::upper_bound(sampling_edges.begin(), sampling_edges.end(), *ref_at);
        if (sampling_at == sampling_edges.end() || *sampling_at > *ref_at + longest_lag)
            throw Failure(stem + ": no ref_d edge within " + number(longest_lag * 1e12) + " ps after sample " +
                          std::to_string(k));
        auto div_at = std::lower_bound(div_edges.begin(), div_edges.end(), *sampling_at - 0.4e-9);
        if (div_at == div_edges.end() || *div_at > *sampling_at + 0.4e-9)
            throw Failure(stem + ": no div edge near sample " + std::to_string(k));

        const double at = *sampling_at + sample_delay;
        const auto row = std::lower_bound(wave.time.begin(), wave.time.end(), at) - wave.time.begin();
        if (static_cast<std::size_t>(row) >= wave.time.size())
            throw Failure(stem + ": the run ends before sample " + std::to_string(k) + " is read");
        Record record{*ref_at - *div_at, *div_at - (nominal - offsets[k - 1]), {}};
        for (std::size_t signal = 0; signal < count; ++signal)
            record.levels.push_back(wave.signals.at(2 + signal).at(row) > half);
        records.push_back(record);
    }
    return records;
}

std::vector<TdcSample> run_samples(const Corner& corner, const std::string& stem, const std::vector<double>& offsets,
                                   double lag)
{
    std::vector<TdcSample> samples;
    for (const auto& record : run_records(corner, stem, offsets, lag)) {
        TdcSample sample{record.offset, 0, record.levels[0], record.levels[1], record.drive_delay};
        for (int bit = 0; bit < 16; ++bit)
            sample.reading += record.levels[2 + bit];
        samples.push_back(sample);
    }
    return samples;
}

// edges of the high run of a window output over offsets in increasing order
std::pair<double, double> window_edges(const std::vector<TdcSample>& sorted, int TdcSample::*flag, const char* name)
{
    double low = NAN, high = NAN;
    for (std::size_t k = 1; k < sorted.size(); ++k) {
        const int before = sorted[k - 1].*flag, after = sorted[k].*flag;
        const double middle = (sorted[k - 1].offset + sorted[k].offset) / 2;
        if (!before && after && std::isnan(low))
            low = middle;
        if (before && !after)
            high = middle;
    }
    if (std::isnan(low) || std::isnan(high) || !(high > low))
        throw Failure(std::string("tdc transfer: ") + name + " has no window inside the offsets sampled");
    return {low, high};
}

// readings that a bubble or the clipped ends would bias are left out of the slope
double fit_step(const std::vector<TdcSample>& samples, double& setpoint)
{
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    int n = 0;
    for (const auto& sample : samples)
        if (sample.reading > 0 && sample.reading < 16) {
            sx += sample.offset;
            sy += sample.reading;
            sxx += sample.offset * sample.offset;
            sxy += sample.offset * sample.reading;
            ++n;
        }
    if (n < 4)
        throw Failure("tdc transfer has fewer than four readings inside the line");
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    if (!(slope > 0))
        throw Failure("tdc transfer: the reading does not grow with the offset");
    const double intercept = (sy - slope * sx) / n;
    setpoint = (8.0 - intercept) / slope;
    return 1.0 / slope;
}

double dtc_lag(const Corner& corner, const std::string& stem)
{
    simulate(corner, stem, tdc_deck(corner, {}, stem + ".txt", longest_lag), 5e-12);
    const double stop = first_edge + sample_period * 0.6 + longest_lag;
    meas::Waveform wave = waveform(corner, stem + ".txt", stop);
    const double lag = first_delay(rising(wave, 20, corner.vdd / 2), rising(wave, 21, corner.vdd / 2),
                                   first_edge - sample_period / 4, longest_lag);
    std::cout << ("# " + stem + ": the DTC delays ref by " + number(lag * 1e12) + " ps at code " +
                  std::to_string(dtc_integer_code(corner)) + "\n");
    return lag;
}

}

std::string phase_detector(const Corner& corner, bool code_from_logic)
{
    std::string text = "Xrefbuf ref_in ref vdd 0 refbuf\n";
    text += "Xdtc ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 ref_d vdd 0 dtc\n";
    text += "Xtdc div ref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap8 vdd 0 tdc\n";
    text += "Xwindow ref_d tap8 in1 in2 vdd 0 ld_window\n";
    text += "Cw_ref ref 0 {2f*wire}\nCw_ref_d ref_d 0 {1f*wire}\nCw_div div 0 {1f*wire}\nCw_tap8 tap8 0 {1f*wire}\n";
    if (!code_from_logic) {
        text += code_sources("dtc", 10, dtc_integer_code(corner), corner.vdd);
        for (int k = 0; k < 10; ++k)
            text += "Cw_dtc" + std::to_string(k) + " dtc" + std::to_string(k) + " 0 {1f*wire}\n";
    }
    for (int k = 0; k < 16; ++k)
        text += "Cw_q" + std::to_string(k) + " q" + std::to_string(k) + " 0 {1f*wire}\n";
    text += "Cw_in1 in1 0 {1f*wire}\nCw_in2 in2 0 {1f*wire}\n";
    return text;
}

// hcg_dtc's code in integer mode: the base plus g / 2 rounded, where g is G_AT_16 in 2^-8
// codes at N2 = 16
int dtc_integer_code(const std::string& wrapper_source)
{
    const long base = parameter_default(wrapper_source, "DTC_BASE");
    const long period = parameter_default(wrapper_source, "G_AT_16");
    if (base < 0 || period < 0)
        throw Failure("the wrapper's DTC_BASE or G_AT_16 is negative");
    return static_cast<int>(std::min(1023L, base + ((period + 256) >> 9)));
}

int dtc_integer_code(const Corner& corner)
{
    return dtc_integer_code(read_file(corner.root + "/rtl/hcg_cosim.sv"));
}

double first_delay(const std::vector<double>& from, const std::vector<double>& to, double after, double longest)
{
    auto start = std::lower_bound(from.begin(), from.end(), after);
    if (start == from.end())
        throw Failure("no launching edge after " + number(after * 1e12) + " ps");
    auto end = std::upper_bound(to.begin(), to.end(), *start);
    if (end == to.end() || *end - *start > longest)
        throw Failure("no delayed edge within " + number(longest * 1e12) + " ps of the launching edge at " +
                      number(*start * 1e12) + " ps");
    return *end - *start;
}

std::string tdc_options()
{
    // a charge tolerance of 1e-16 C still follows the line's nodes (0.2 ps against 1e-17 on
    // the tap8 edge) at half the time points; the default 1e-14 fails at large steps.
    // xmu below 0.5 damps the trapezoidal ringing that stopped quiet half periods with
    // "timestep too small" at a 10 to 50 ps maximum step
    return ".options chgtol=1e-16 xmu=0.4\n";
}

TdcFigures analyse_tdc(const std::vector<TdcSample>& samples)
{
    auto sorted = samples;
    std::sort(sorted.begin(), sorted.end(),
              [](const TdcSample& a, const TdcSample& b) { return a.offset < b.offset; });
    TdcFigures figures;
    figures.step = fit_step(sorted, figures.setpoint);
    const auto in1 = window_edges(sorted, &TdcSample::in1, "in1");
    const auto in2 = window_edges(sorted, &TdcSample::in2, "in2");
    figures.window_centre = (in1.first + in1.second) / 2;
    figures.dt = (in1.second - in1.first) / 2;
    figures.dt2 = (in2.second - in2.first) / 2;
    figures.window_centre2 = (in2.first + in2.second) / 2;
    for (const auto& sample : sorted) {
        figures.drive_delay += sample.drive_delay / sorted.size();
        figures.offsets.push_back(sample.offset);
        figures.readings.push_back(sample.reading);
        figures.in1.push_back(sample.in1);
        figures.in2.push_back(sample.in2);
    }
    return figures;
}

TdcFigures measure_tdc(const Corner& corner, const std::string& stem)
{
    // the DTC's delay from ref to ref_d at the held code, from the dummy edge alone, moves
    // the staircase and the reading of the samplers
    const double lag = dtc_lag(corner, stem + "_lag");

    // coarse staircase over the whole line and both windows
    std::vector<double> coarse;
    for (int k = 0; k < 16; ++k)
        coarse.push_back(-50e-12 + 12e-12 * k - lag);
    auto samples = run_samples(corner, stem + "_coarse", coarse, lag);
    const TdcFigures first = analyse_tdc(samples);

    double bias = 0;
    for (std::size_t k = 0; k < coarse.size(); ++k)
        bias += samples[k].offset - coarse[k];
    bias /= coarse.size();

    // fine samples: an even spread across the line for the slope, three around each window edge
    std::vector<double> fine;
    for (int k = 0; k < 12; ++k)
        fine.push_back(first.setpoint - 6.6 * first.step + k * 1.2 * first.step - bias);
    const double low1 = first.window_centre - first.dt, high1 = first.window_centre + first.dt;
    const double low2 = first.window_centre2 - first.dt2, high2 = first.window_centre2 + first.dt2;
    for (double edge : {low1, high1, low2, high2})
        for (double part : {-0.25, 0.0, 0.25})
            fine.push_back(edge + part * 12e-12 - bias);
    auto more = run_samples(corner, stem + "_fine", fine, lag);
    samples.insert(samples.end(), more.begin(), more.end());
    TdcFigures figures = analyse_tdc(samples);
    figures.dtc_lag = lag;
    return figures;
}

namespace {

std::string sampler_name(int sampler)
{
    static const char* window[] = {"qa1", "qb1", "qa2", "qb2"};
    return sampler < 16 ? "tap " + std::to_string(sampler) : std::string("window ") + window[sampler - 16];
}

// the window's four samplers, whose thresholds are the low and high edges of in1 and in2
const std::string window_samplers = " v(xwindow.qa1) v(xwindow.qb1) v(xwindow.qa2) v(xwindow.qb2)";

// the search stops once every threshold is bracketed this closely, or after the last iteration
constexpr double history_resolution = 0.25e-12;
constexpr int history_iterations = 7;

// a threshold's bounds: the highest offset decided 0 and the lowest decided 1. a bound not yet
// seen is the search's guess, and a probe beyond it moves it out by reach
struct Bracket {
    double low = -INFINITY;
    double high = INFINITY;
    double reach = 0.0;
    bool low_seen = false;
    bool high_seen = false;
    bool contradicted = false;

    bool done() const { return contradicted || (low_seen && high_seen && high - low <= history_resolution); }
    double middle() const { return (low + high) / 2; }

    void add(double offset, int decision)
    {
        if (decision) {
            if (offset < high) {
                high = offset;
                high_seen = true;
            }
            if (offset <= low) {
                contradicted = contradicted || low_seen;
                low = low_seen ? low : offset - reach;
            }
        } else {
            if (offset > low) {
                low = offset;
                low_seen = true;
            }
            if (offset >= high) {
                contradicted = contradicted || high_seen;
                high = high_seen ? high : offset + reach;
            }
        }
    }
};

// one run of probes in the order that makes the sample before each probe decide `previous`
// for the probed sampler: ascending for 0, descending for 1. a probe follows the sample before it
// by at least its guard, and a lead sample is placed where no remaining probe can
std::vector<double> probe_run(std::vector<std::pair<double, double>> targets, int previous)
{
    const double sign = previous ? -1.0 : 1.0;
    std::sort(targets.begin(), targets.end(),
              [&](const auto& a, const auto& b) { return sign * a.first < sign * b.first; });
    std::vector<double> run;
    bool started = false;
    double last = 0.0;
    while (!targets.empty()) {
        auto next = std::find_if(targets.begin(), targets.end(), [&](const auto& target) {
            return started && sign * (target.first - last) >= target.second;
        });
        if (next == targets.end()) {
            next = targets.begin();
            run.push_back(next->first - sign * 2 * next->second);
        }
        run.push_back(next->first);
        last = next->first;
        started = true;
        targets.erase(next);
    }
    return run;
}

}

TdcHistory analyse_history(const std::vector<HistoryProbe>& probes, double resolution)
{
    std::array<std::array<Bracket, 2>, history_samplers> brackets{};
    for (const auto& probe : probes) {
        if (probe.sampler < 0 || probe.sampler >= history_samplers)
            throw Failure("tdc history: sampler " + std::to_string(probe.sampler) + " does not exist");
        if ((probe.previous != 0 && probe.previous != 1) || (probe.decision != 0 && probe.decision != 1))
            throw Failure("tdc history: " + sampler_name(probe.sampler) + " has a decision other than 0 or 1");
        if (!std::isfinite(probe.offset))
            throw Failure("tdc history: " + sampler_name(probe.sampler) + " has a probe with no offset");
        brackets[probe.sampler][probe.previous].add(probe.offset, probe.decision);
    }

    TdcHistory history;
    history.resolution = resolution;
    for (int sampler = 0; sampler < history_samplers; ++sampler) {
        for (int previous = 0; previous < 2; ++previous) {
            const Bracket& bracket = brackets[sampler][previous];
            const std::string name = sampler_name(sampler) + " after a decision of " + std::to_string(previous);
            if (!bracket.low_seen || !bracket.high_seen)
                throw Failure("tdc history: " + name + " never decided " + (bracket.low_seen ? "1" : "0"));
            if (bracket.contradicted)
                throw Failure("tdc history: " + name + " decided 0 at " + number(bracket.low * 1e12) +
                              " ps, above a 1 at " + number(bracket.high * 1e12) + " ps");
            if (bracket.high - bracket.low > resolution)
                throw Failure("tdc history: " + name + " is undecided between " + number(bracket.low * 1e12) +
                              " and " + number(bracket.high * 1e12) + " ps");
        }
        history.after_zero.push_back(brackets[sampler][0].middle());
        history.after_one.push_back(brackets[sampler][1].middle());
        const double shift = std::fabs(history.after_one.back() - history.after_zero.back());
        double& worst = sampler < 16 ? history.tdc_shift : history.window_shift;
        worst = std::max(worst, shift);
    }
    return history;
}

TdcHistory measure_tdc_history(const Corner& corner, const TdcFigures& start, const std::string& stem)
{
    // first brackets from the transfer's straight line and window edges
    std::vector<double> predicted;
    for (int tap = 0; tap < 16; ++tap)
        predicted.push_back(start.setpoint + (tap - 7.5) * start.step);
    predicted.push_back(start.window_centre - start.dt);
    predicted.push_back(start.window_centre + start.dt);
    predicted.push_back(start.window_centre2 - start.dt2);
    predicted.push_back(start.window_centre2 + start.dt2);
    const double span = 0.5 * start.step;
    const double margin = 0.25 * start.step;

    std::array<std::array<Bracket, 2>, history_samplers> brackets{};
    for (int sampler = 0; sampler < history_samplers; ++sampler)
        for (auto& bracket : brackets[sampler]) {
            bracket.low = predicted[sampler] - span;
            bracket.high = predicted[sampler] + span;
            bracket.reach = span;
        }

    std::vector<HistoryProbe> probes;
    double bias = -start.drive_delay;
    for (int iteration = 0; iteration < history_iterations; ++iteration) {
        std::vector<double> offsets;
        for (int previous = 0; previous < 2; ++previous) {
            std::vector<std::pair<double, double>> targets;
            for (int sampler = 0; sampler < history_samplers; ++sampler) {
                const Bracket& bracket = brackets[sampler][previous];
                if (!bracket.done())
                    targets.emplace_back(bracket.middle(), (bracket.high - bracket.low) / 2 + margin);
            }
            for (double offset : probe_run(targets, previous))
                offsets.push_back(offset - bias);
        }
        if (offsets.empty())
            break;

        const auto records =
            run_records(corner, stem + "_" + std::to_string(iteration), offsets, start.dtc_lag, window_samplers, 4);
        double moved = 0;
        for (std::size_t k = 0; k < records.size(); ++k) {
            moved += (records[k].offset - offsets[k]) / records.size();
            if (k == 0)
                continue;
            for (int sampler = 0; sampler < history_samplers; ++sampler) {
                const HistoryProbe probe{sampler, records[k - 1].levels[2 + sampler], records[k].offset,
                                         records[k].levels[2 + sampler]};
                probes.push_back(probe);
                brackets[sampler][probe.previous].add(probe.offset, probe.decision);
            }
        }
        bias = moved;

        // a bound never crossed moves out by a span once the search has closed on it, so a
        // threshold outside the first bracket is still found
        for (auto& pair : brackets)
            for (auto& bracket : pair) {
                if (!bracket.low_seen && bracket.high - bracket.low <= 2 * history_resolution)
                    bracket.low -= span;
                if (!bracket.high_seen && bracket.high - bracket.low <= 2 * history_resolution)
                    bracket.high += span;
            }
    }
    return analyse_history(probes, history_resolution);
}

}
