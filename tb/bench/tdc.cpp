#include "tdc.hpp"

#include <algorithm>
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
std::string tdc_deck(const Corner& corner, const std::vector<double>& offsets, const std::string& data, double lag)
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
    deck += " v(ref) v(ref_d)\necho loop_deck_done\n.endc\n.end\n";
    return deck;
}

// a sample near a threshold leaves a sampler metastable, and its late regeneration stops
// Newton at 10 and 20 ps steps, so the staircases run at 5 ps
std::vector<TdcSample> run_samples(const Corner& corner, const std::string& stem, const std::vector<double>& offsets,
                                   double lag)
{
    simulate(corner, stem, tdc_deck(corner, offsets, stem + ".txt", lag), 5e-12);
    const double stop = first_edge + offsets.size() * sample_period + sample_period * 0.6 + lag;
    meas::Waveform wave = waveform(corner, stem + ".txt", stop);
    const double half = corner.vdd / 2;
    auto ref_edges = rising(wave, 0, half);
    auto div_edges = rising(wave, 1, half);
    auto sampling_edges = rising(wave, 21, half);

    std::vector<TdcSample> samples;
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
        const double div_source = nominal - offsets[k - 1];
        TdcSample sample{*ref_at - *div_at, 0, wave.signals.at(2).at(row) > half, wave.signals.at(3).at(row) > half,
                         *div_at - div_source};
        for (int bit = 0; bit < 16; ++bit)
            sample.reading += wave.signals.at(4 + bit).at(row) > half;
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
    return analyse_tdc(samples);
}

}
