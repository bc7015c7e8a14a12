#include "meas.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double vdd = 0.7;
constexpr double f_ref = 250e6;

int passed = 0;
int failed = 0;
std::string cases = "tests/cases/meas";
std::string program = "build/meas/meas";
std::filesystem::path scratch;

void check(bool condition, const std::string& name, const std::string& detail = "")
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(double got, double want, double tolerance, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(12);
    detail << "got " << got << ", want " << want << " within " << tolerance;
    check(std::fabs(got - want) <= tolerance, name, detail.str());
}

void throws(const std::function<void()>& body, const std::string& name, const std::string& fragment = "")
{
    try {
        body();
    } catch (const meas::Error& error) {
        const std::string message = error.what();
        check(!message.empty() && message.find(fragment) != std::string::npos, name, "message '" + message + "'");
        return;
    } catch (const std::exception& error) {
        check(false, name, std::string("wrong exception: ") + error.what());
        return;
    }
    check(false, name, "no error raised");
}

// synthetic signals

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// steps drawn from 0.3 to 1.7 times the mean, as ngspice's own steps are uneven
Trace sample(const std::function<double(double)>& signal, double stop, double mean_step, unsigned seed)
{
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> spread(0.3, 1.7);
    Trace trace;
    for (double t = 0.0; t < stop; t += mean_step * spread(generator)) {
        trace.time.push_back(t);
        trace.value.push_back(signal(t));
    }
    trace.time.push_back(stop);
    trace.value.push_back(signal(stop));
    return trace;
}

// trapezoid clock of a phase in cycles, rising through vdd/2 at whole cycles
double trapezoid(double phase, double duty, double edge = 0.1)
{
    const double p = phase - std::floor(phase);
    double level;
    if (p < edge / 2)
        level = 0.5 + p / edge;
    else if (p < duty - edge / 2)
        level = 1.0;
    else if (p < duty + edge / 2)
        level = 0.5 - (p - duty) / edge;
    else if (p < 1.0 - edge / 2)
        level = 0.0;
    else
        level = 0.5 + (p - 1.0) / edge;
    return vdd * level;
}

Trace clock(double frequency, double duty, double delay, double stop, unsigned seed = 1)
{
    return sample([=](double t) { return trapezoid(frequency * (t - delay), duty); }, stop, 0.5e-12, seed);
}

// phase modulation of beta radians at f_ref, with an optional amplitude modulation
Trace modulated_sine(double carrier, double beta, double am, double stop)
{
    return sample(
        [=](double t) {
            const double envelope = 1.0 + am * std::cos(2 * pi * f_ref * t);
            return vdd / 2 + vdd / 2 * envelope * std::sin(2 * pi * carrier * t + beta * std::sin(2 * pi * f_ref * t));
        },
        stop, 0.5e-12, 7);
}

Trace modulated_trapezoid(double carrier, double beta, double stop)
{
    return sample([=](double t) { return trapezoid(carrier * t + beta / (2 * pi) * std::sin(2 * pi * f_ref * t), 0.5); },
                  stop, 0.5e-12, 11);
}

double bessel_dbc(double beta)
{
    return 20 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
}

std::vector<double> rising(const Trace& trace)
{
    return meas::edge_times(trace.time, trace.value, vdd / 2, meas::Edge::rising);
}

std::vector<double> falling(const Trace& trace)
{
    return meas::edge_times(trace.time, trace.value, vdd / 2, meas::Edge::falling);
}

// edges

void test_edges()
{
    const double f = 8e9;
    const Trace trace = clock(f, 0.45, 12.5e-12, 10e-9);
    const std::vector<double> up = rising(trace);
    const std::vector<double> down = falling(trace);
    check(up.size() == 80, "edges rising count", std::to_string(up.size()));
    near(up.front(), 12.5e-12, 1e-16, "edges first rising");
    near(up.back(), 12.5e-12 + 79 / f, 1e-16, "edges last rising");
    near(down.front(), 12.5e-12 + 0.45 / f, 1e-16, "edges first falling");

    const std::vector<meas::Crossing> both = meas::crossings(trace.time, trace.value, vdd / 2);
    bool alternate = both.size() == up.size() + down.size();
    for (std::size_t k = 0; k < both.size(); ++k)
        alternate = alternate && both[k].rising == (k % 2 == 0);
    check(alternate, "edges both alternate from rising");
    check(meas::edge_times(trace.time, trace.value, vdd / 2, meas::Edge::both).size() == both.size(),
          "edges both count");

    // sine crossings
    const Trace sine = sample([=](double t) { return vdd / 2 + vdd / 2 * std::sin(2 * pi * 7.9e9 * t - 1.0); },
                              5e-9, 0.5e-12, 3);
    const std::vector<double> sine_up = rising(sine);
    near(sine_up.front(), 1.0 / (2 * pi * 7.9e9), 1e-17, "edges sine first rising");
    near(sine_up[20], (1.0 / (2 * pi) + 20) / 7.9e9, 1e-17, "edges sine 21st rising");

    // glitch of 0.3 V in the high phase of every cycle
    Trace glitched = trace;
    for (std::size_t i = 0; i < glitched.time.size(); ++i) {
        const double p = f * (glitched.time[i] - 12.5e-12);
        const double into = p - std::floor(p);
        if (into > 0.2 && into < 0.22)
            glitched.value[i] = 0.3;
    }
    const std::vector<double> raw = rising(glitched);
    const std::vector<double> filtered =
        meas::edge_times(glitched.time, glitched.value, vdd / 2, meas::Edge::rising, 0.2);
    check(raw.size() == 2 * up.size(), "edges glitch seen without hysteresis", std::to_string(raw.size()));
    check(filtered.size() == up.size(), "edges glitch rejected by hysteresis", std::to_string(filtered.size()));
    near(filtered.front(), up.front(), 1e-16, "edges hysteresis keeps the edge time");

    // failures
    const Trace flat = sample([](double) { return vdd; }, 1e-9, 1e-12, 5);
    check(rising(flat).empty(), "edges flat has none");
    throws([&] { meas::midpoint_threshold(flat.time, flat.value, {}, 0.1); }, "edges flat midpoint fails");
    throws([&] { meas::crossings({0.0}, {0.0}, 0.35); }, "edges one sample fails");
    throws([&] { meas::crossings({0.0, 1.0}, {0.0}, 0.35); }, "edges length mismatch fails");
    throws([&] { meas::crossings(trace.time, trace.value, 0.35, -0.1); }, "edges negative hysteresis fails");
    near(meas::midpoint_threshold(trace.time, trace.value), vdd / 2, 1e-12, "edges midpoint threshold");
}

// frequency

void test_frequency()
{
    const meas::Frequency fast = meas::measure_frequency(rising(clock(8e9, 0.5, 3e-12, 20e-9, 2)));
    const meas::Frequency slow = meas::measure_frequency(rising(clock(7.9e9, 0.5, 3e-12, 20e-9, 3)));
    near(fast.frequency, 8e9, 1e3, "frequency 8 GHz");
    near(slow.frequency, 7.9e9, 1e3, "frequency 7.9 GHz");
    near(fast.period_mean, 125e-12, 1e-17, "frequency 8 GHz period");
    check(fast.periods.size() == 159, "frequency period count", std::to_string(fast.periods.size()));
    near(fast.period_min, 125e-12, 1e-16, "frequency period min");
    near(fast.period_max, 125e-12, 1e-16, "frequency period max");

    const meas::Frequency part = meas::measure_frequency(rising(clock(7.9e9, 0.5, 3e-12, 20e-9, 3)), {5e-9, 10e-9});
    near(part.frequency, 7.9e9, 1e3, "frequency windowed");
    check(part.periods.size() >= 38 && part.periods.size() <= 40, "frequency windowed count");

    // alternating periods of 120 and 130 ps, starting with either
    for (int order = 0; order < 2; ++order) {
        std::vector<double> edges = {0.0};
        for (int k = 0; k < 20; ++k)
            edges.push_back(edges.back() + ((k + order) % 2 ? 130e-12 : 120e-12));
        const meas::Frequency alternating = meas::measure_frequency(edges);
        const std::string tag = order ? " long first" : " short first";
        near(alternating.period_min, 120e-12, 1e-18, "frequency period min" + tag);
        near(alternating.period_max, 130e-12, 1e-18, "frequency period max" + tag);
    }

    throws([] { meas::measure_frequency({1e-9}); }, "frequency one edge fails");
    throws([] { meas::measure_frequency({}); }, "frequency no edge fails");
    throws([] { meas::measure_frequency({2e-9, 1e-9}); }, "frequency unordered edges fail");
}

// cycle count

void test_count()
{
    const std::vector<double> reference = rising(clock(f_ref, 0.5, 1e-9, 43e-9, 4));
    const std::vector<int> exact = meas::cycle_counts(reference, rising(clock(8e9, 0.5, 0.1e-9, 43e-9, 5)));
    check(exact.size() == 10, "count reference cycles", std::to_string(exact.size()));
    bool all = !exact.empty();
    for (int c : exact)
        all = all && c == 32;
    check(all, "count 32 at 8 GHz");

    const std::vector<int> off = meas::cycle_counts(reference, rising(clock(7.9e9, 0.5, 0.1e-9, 43e-9, 6)));
    int sum = 0;
    bool range = true;
    for (int c : off) {
        sum += c;
        range = range && (c == 31 || c == 32);
    }
    check(range, "count 31 or 32 at 7.9 GHz");
    check(sum == 316, "count total 316 at 7.9 GHz", std::to_string(sum));

    throws([&] { meas::cycle_counts({reference.front()}, reference); }, "count one reference edge fails");
    throws([&] { meas::cycle_counts(reference, {}); }, "count no clock edge fails");
}

// phase error

void test_phase()
{
    const std::vector<double> reference = rising(clock(f_ref, 0.5, 1e-9, 43e-9, 8));
    const std::vector<double> early = rising(clock(f_ref, 0.5, 1e-9 - 30e-12, 43e-9, 9));
    const std::vector<double> late = rising(clock(f_ref, 0.5, 1e-9 + 30e-12, 43e-9, 10));

    const std::vector<double> plus = meas::phase_errors(reference, early);
    const std::vector<double> minus = meas::phase_errors(reference, late);
    const std::vector<double> swapped = meas::phase_errors(early, reference);
    check(plus.size() == reference.size(), "phase one error per reference edge");
    near(meas::smallest(plus), 30e-12, 1e-16, "phase early divided min");
    near(meas::largest(plus), 30e-12, 1e-16, "phase early divided max");
    near(meas::smallest(minus), -30e-12, 1e-16, "phase late divided min");
    near(meas::largest(minus), -30e-12, 1e-16, "phase late divided max");
    near(meas::largest(swapped), -30e-12, 1e-16, "phase swapped clocks flip the sign");

    // a late divided edge is nearer than the early one a cycle before
    const std::vector<double> ramp = meas::phase_errors({10e-9, 14e-9}, {5.95e-9, 10.05e-9, 13.9e-9});
    near(ramp[0], -50e-12, 1e-18, "phase nearest edge after");
    near(ramp[1], 100e-12, 1e-18, "phase nearest edge before");

    throws([&] { meas::phase_errors(reference, {}); }, "phase no divided edge fails");
    throws([&] { meas::phase_errors({}, reference); }, "phase no reference edge fails");
}

// duty cycle

void test_duty()
{
    const Trace trace = clock(8e9, 0.45, 10e-12, 10e-9, 12);
    const meas::Duty duty = meas::measure_duty(rising(trace), falling(trace));
    near(duty.duty, 0.45, 1e-6, "duty 45 percent");
    near(duty.high_mean, 56.25e-12, 1e-16, "duty high time");
    near(duty.period_mean, 125e-12, 1e-16, "duty period");
    const meas::Duty swapped = meas::measure_duty(falling(trace), rising(trace));
    near(swapped.duty, 0.55, 1e-6, "duty swapped edges give 55 percent");

    const meas::Duty windowed = meas::measure_duty(rising(trace), falling(trace), {2e-9, 4e-9});
    check(windowed.cycles.size() == 15 || windowed.cycles.size() == 16, "duty windowed cycles",
          std::to_string(windowed.cycles.size()));

    // alternating 44 and 46 percent, starting with either
    for (int order = 0; order < 2; ++order) {
        std::vector<double> up;
        std::vector<double> down;
        for (int k = 0; k < 10; ++k) {
            up.push_back(k * 100e-12);
            down.push_back(k * 100e-12 + ((k + order) % 2 ? 46e-12 : 44e-12));
        }
        const meas::Duty alternating = meas::measure_duty(up, down);
        const std::string tag = order ? " high first" : " low first";
        near(alternating.duty_min, 0.44, 1e-9, "duty min" + tag);
        near(alternating.duty_max, 0.46, 1e-9, "duty max" + tag);
    }

    throws([&] { meas::measure_duty(rising(trace), {}); }, "duty no falling edge fails");
    throws([&] { meas::measure_duty({1e-9}, {1.5e-9}); }, "duty no complete cycle fails");
    throws([&] { meas::measure_duty({0.0, 1e-9}, {0.2e-9, 0.4e-9}); }, "duty two falling edges fail");
}

// reference spur

void test_spur()
{
    const double stop = 41e-9;

    // sine carrier on bins, -40 dBc
    const double beta = 0.02;
    const Trace sine = modulated_sine(8e9, beta, 0.0, stop);
    const meas::Spur spur = meas::spur_from_waveform(sine.time, sine.value, vdd / 2);
    const meas::EdgeSpur edge = meas::spur_from_edges(rising(sine), f_ref);
    near(spur.carrier_frequency, 8e9, 1.0, "spur carrier found");
    check(spur.reference_cycles == 10, "spur whole reference cycles", std::to_string(spur.reference_cycles));
    near(spur.lower_dbc, bessel_dbc(beta), 0.1, "spur fft lower sideband -40 dBc");
    near(spur.upper_dbc, bessel_dbc(beta), 0.1, "spur fft upper sideband -40 dBc");
    near(edge.dbc, bessel_dbc(beta), 0.1, "spur edge method -40 dBc");
    near(edge.amplitude, beta / (2 * pi * 8e9), 0.01 * beta / (2 * pi * 8e9), "spur edge amplitude");
    near(edge.dbc, spur.worst_dbc, 0.1, "spur methods agree on a sine");

    meas::SpurOptions hann;
    hann.window = meas::SpectralWindow::hann;
    near(meas::spur_from_waveform(sine.time, sine.value, vdd / 2, {}, hann).worst_dbc, bessel_dbc(beta), 0.1,
         "spur hann window");

    // trapezoid clocks at -40 dBc and at the -32 dBc limit
    for (const double level : {-40.0, -32.0}) {
        const double square_beta = 2 * std::pow(10.0, level / 20);
        const Trace square = modulated_trapezoid(8e9, square_beta, stop);
        const meas::Spur square_spur = meas::spur_from_waveform(square.time, square.value, vdd / 2);
        const meas::EdgeSpur square_edge = meas::spur_from_edges(rising(square), f_ref);
        const std::string tag = " at " + std::to_string(static_cast<int>(level)) + " dBc";
        near(square_spur.lower_dbc, bessel_dbc(square_beta), 0.1, "spur fft trapezoid lower" + tag);
        near(square_spur.upper_dbc, bessel_dbc(square_beta), 0.1, "spur fft trapezoid upper" + tag);
        near(square_edge.dbc, bessel_dbc(square_beta), 0.1, "spur edge trapezoid" + tag);
        near(square_edge.dbc, square_spur.worst_dbc, 0.05, "spur methods agree on a trapezoid" + tag);
    }

    // shortest record
    const meas::Spur eight = meas::spur_from_waveform(sine.time, sine.value, vdd / 2, {1e-9, 33.5e-9});
    check(eight.reference_cycles == 8, "spur eight reference cycles", std::to_string(eight.reference_cycles));
    near(eight.worst_dbc, bessel_dbc(beta), 0.1, "spur eight cycles -40 dBc");

    // carrier half a bin off, at 31.65 times f_ref
    const Trace off_bin = modulated_sine(31.65 * f_ref, beta, 0.0, stop);
    const meas::Spur off_spur = meas::spur_from_waveform(off_bin.time, off_bin.value, vdd / 2);
    near(off_spur.worst_dbc, bessel_dbc(beta), 0.1, "spur carrier between bins");
    near(meas::spur_from_edges(rising(off_bin), f_ref).dbc, bessel_dbc(beta), 0.1, "spur edge carrier between bins");

    // clean carrier
    const Trace clean = modulated_trapezoid(8e9, 0.0, stop);
    check(meas::spur_from_waveform(clean.time, clean.value, vdd / 2).worst_dbc < -80.0, "spur clean carrier fft");
    check(meas::spur_from_edges(rising(clean), f_ref).dbc < -80.0, "spur clean carrier edges");

    // AM and PM together give unequal sidebands, (beta + m)/2 and |beta - m|/2
    const double am = 0.01;
    const Trace upper_heavy = modulated_sine(8e9, beta, am, stop);
    const Trace lower_heavy = modulated_sine(8e9, -beta, am, stop);
    const meas::Spur upper_spur = meas::spur_from_waveform(upper_heavy.time, upper_heavy.value, vdd / 2);
    const meas::Spur lower_spur = meas::spur_from_waveform(lower_heavy.time, lower_heavy.value, vdd / 2);
    const double big = 20 * std::log10((beta + am) / 2);
    const double small = 20 * std::log10((beta - am) / 2);
    near(upper_spur.upper_dbc, big, 0.2, "spur upper heavy upper sideband");
    near(upper_spur.lower_dbc, small, 0.2, "spur upper heavy lower sideband");
    near(upper_spur.worst_dbc, big, 0.2, "spur upper heavy worst");
    near(lower_spur.lower_dbc, big, 0.2, "spur lower heavy lower sideband");
    near(lower_spur.upper_dbc, small, 0.2, "spur lower heavy upper sideband");
    near(lower_spur.worst_dbc, big, 0.2, "spur lower heavy worst");
    near(meas::spur_from_edges(rising(upper_heavy), f_ref).dbc, bessel_dbc(beta), 0.2, "spur edge method sees no AM");

    // failures
    const Trace short_run = modulated_sine(8e9, beta, 0.0, 30e-9);
    throws([&] { meas::spur_from_waveform(short_run.time, short_run.value, vdd / 2); }, "spur short record fails");
    std::vector<double> gap = rising(sine);
    gap.erase(gap.begin() + 100);
    throws([&] { meas::spur_from_edges(gap, f_ref); }, "spur edge gap fails");
    const Trace flat = sample([](double) { return vdd; }, stop, 1e-12, 13);
    throws([&] { meas::spur_from_waveform(flat.time, flat.value, vdd / 2); }, "spur flat signal fails");
    meas::SpurOptions bad;
    bad.reference_frequency = 0.0;
    throws([&] { meas::spur_from_waveform(sine.time, sine.value, vdd / 2, {}, bad); }, "spur zero reference fails");
}

// supply power

void test_power()
{
    const double f = 1e9;
    const Trace current = sample([=](double t) { return -(10e-3 + 3e-3 * std::sin(2 * pi * f * t)); }, 20e-9, 1e-12, 14);
    near(meas::average_power(current.time, vdd, current.value), 7e-3, 1e-8, "power constant supply 7 mW");

    std::vector<double> load(current.value);
    for (double& i : load)
        i = -i;
    near(meas::average_power(current.time, vdd, load), -7e-3, 1e-8, "power load current gives negative");

    std::vector<double> supply;
    std::vector<double> drawn;
    for (double t : current.time) {
        supply.push_back(vdd + 0.05 * std::sin(2 * pi * f * t));
        drawn.push_back(-(10e-3 + 4e-3 * std::sin(2 * pi * f * t)));
    }
    near(meas::average_power(current.time, supply, drawn), 7.1e-3, 1e-8, "power supply column 7.1 mW");
    near(meas::average_power(current.time, supply, drawn, {5e-9, 8e-9}), 7.1e-3, 1e-8, "power windowed");
    near(meas::time_average(current.time, supply, {5e-9, 8e-9}), vdd, 1e-6, "power mean supply");

    // step current, exact
    const std::vector<double> time = {0.0, 1e-9, 1e-9, 3e-9};
    const std::vector<double> step = {-1e-3, -1e-3, -4e-3, -4e-3};
    near(meas::average_power(time, 1.0, step), 3e-3, 1e-15, "power step current");
    near(meas::average_power(time, 1.0, step, {0.5e-9, 1.5e-9}), 2.5e-3, 1e-15, "power step window");

    throws([&] { meas::average_power(time, 1.0, step, {0.0, 4e-9}); }, "power window past data fails");
    throws([&] { meas::average_power(time, 1.0, {1.0}); }, "power length mismatch fails");
    throws([&] { meas::average_power(time, 1.0, step, {2e-9, 2e-9}); }, "power empty window fails");
}

// worst-of helpers

void test_worst()
{
    near(meas::largest({1.0, 3.0}), 3.0, 0, "worst max ascending");
    near(meas::largest({3.0, 1.0}), 3.0, 0, "worst max descending");
    near(meas::smallest({1.0, 3.0}), 1.0, 0, "worst min ascending");
    near(meas::smallest({3.0, 1.0}), 1.0, 0, "worst min descending");
    near(meas::largest({-2.0, -5.0}), -2.0, 0, "worst max negative");
    near(meas::farthest({48.0, 51.0}, 50.0), 48.0, 0, "worst farthest low first");
    near(meas::farthest({51.0, 48.0}, 50.0), 48.0, 0, "worst farthest high first");
    near(meas::farthest({53.0, 49.0}, 50.0), 53.0, 0, "worst farthest high wins");
    near(meas::farthest({49.0, 53.0}, 50.0), 53.0, 0, "worst farthest high wins second");
    throws([] { meas::largest({}); }, "worst empty fails");
    throws([] { meas::smallest({1.0, std::nan("")}); }, "worst nan fails");
}

// waveform files

void test_reading()
{
    std::istringstream pairs(" time v(a) time v(b)\n 0 0 0 1\n 1e-9 0.7 1e-9 0.5\n 2e-9 0 2e-9 0.2\n");
    const meas::Waveform wave = meas::parse_waveform(pairs, meas::Layout::detect, "pairs");
    check(wave.layout == meas::Layout::pairs, "read pairs detected");
    check(wave.signals.size() == 2 && wave.names.size() == 2 && wave.names[1] == "v(b)", "read pairs names");
    near(meas::find_signal(wave, "v(b)")[1], 0.5, 0, "read pairs value by name");
    near(meas::find_signal(wave, "V(B)")[2], 0.2, 0, "read name ignores case");
    near(meas::find_signal(wave, "1")[1], 0.7, 0, "read value by number");

    std::istringstream plain("0 0 1 2\n1e-9 0.7 0.5 3\n2e-9 0 0.2 4\n");
    const meas::Waveform columns = meas::parse_waveform(plain, meas::Layout::detect, "plain");
    check(columns.layout == meas::Layout::plain && columns.signals.size() == 3, "read plain detected");
    near(meas::find_signal(columns, "3")[2], 4.0, 0, "read plain third signal");

    // plain data whose third column equals time is read as pairs unless told
    std::istringstream lookalike("0 5 0 7\n1 6 1 8\n");
    check(meas::parse_waveform(lookalike, meas::Layout::plain, "lookalike").signals.size() == 3,
          "read forced plain layout");

    auto parse = [](const std::string& text, meas::Layout layout = meas::Layout::detect) {
        std::istringstream input(text);
        meas::parse_waveform(input, layout, "text");
    };
    throws([&] { parse(""); }, "read empty fails");
    throws([&] { parse("time v(a)\n"); }, "read header only fails");
    throws([&] { parse("0 1\n"); }, "read one row fails");
    throws([&] { parse("0 1\n1 2\n2 x3\n3 4\n"); }, "read garbled token fails", "text:3: non-numeric or non-finite token 'x3'");
    throws([&] { parse("0 1\n1 2\n2 3 4\n"); }, "read ragged row fails", "text:3: ragged row");
    throws([&] { parse("0 1\n1 nan\n"); }, "read nan fails");
    throws([&] { parse("0 1\n1 2\nfoo bar\n"); }, "read text line in data fails");
    throws([&] { parse("0 1\n2 2\n1 3\n"); }, "read time going back fails");
    throws([&] { parse("0 1 0 2\n1 1 2 2\n", meas::Layout::pairs); }, "read pairs with unequal times fails");
    throws([&] { parse("a b c\n0 1\n1 2\n"); }, "read header of the wrong width fails");
    throws([&] { meas::find_signal(wave, "3"); }, "read signal out of range fails");
    throws([&] { meas::find_signal(wave, "0"); }, "read signal zero fails");
    throws([&] { meas::find_signal(wave, "v(c)"); }, "read unknown name fails");
    throws([&] { meas::read_waveform(cases + "/no_such_file.txt"); }, "read missing file fails");
}

// command line

struct Run {
    int status;
    std::map<std::string, double> figures;
    std::string output;
    std::string error;
};

Run run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result;
    result.status = meas::run_command(arguments, out, err);
    result.output = out.str();
    result.error = err.str();
    std::istringstream lines(result.output);
    std::string name;
    std::string equals;
    double value;
    while (lines >> name >> equals >> value)
        result.figures[name] = value;
    return result;
}

void figure(const Run& result, const std::string& name, double want, double tolerance, const std::string& test)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) {
        check(false, test, "no figure " + name + " (status " + std::to_string(result.status) + ", " + result.error + ")");
        return;
    }
    near(found->second, want, tolerance, test);
}

void fails(const std::vector<std::string>& arguments, const std::string& test, const std::string& fragment = "")
{
    const Run result = run(arguments);
    check(result.status != 0 && !result.error.empty() && result.output.empty()
              && result.error.find(fragment) != std::string::npos,
          test, "status " + std::to_string(result.status) + ", output '" + result.output + "', error '" + result.error + "'");
}

void test_command()
{
    const std::string clocks = cases + "/clock_pairs.txt";
    const std::string supply = cases + "/supply_plain.txt";

    figure(run({"freq", clocks, "--signal", "v(clk)"}), "frequency_ghz", 8.0, 1e-9, "cli freq 8 GHz");
    figure(run({"freq", clocks, "--signal", "v(clk)", "--series"}), "period_ps_3", 125.0, 1e-6, "cli period series");
    figure(run({"duty", clocks, "--signal", "1"}), "duty_pct", 45.0, 1e-6, "cli duty 45 percent");
    figure(run({"duty", clocks, "--signal", "1", "--invert"}), "duty_pct", 55.0, 1e-6, "cli duty inverted 55 percent");
    figure(run({"count", clocks, "--reference", "v(ref)", "--clock", "v(clk)"}), "count_min", 4, 0, "cli count");
    figure(run({"phase", clocks, "--reference", "v(ref)", "--divided", "v(div)"}), "phase_mean_ps", -35.0, 1e-6,
           "cli phase divided late");
    figure(run({"phase", clocks, "--reference", "v(div)", "--divided", "v(ref)"}), "phase_mean_ps", 35.0, 1e-6,
           "cli phase swapped");
    figure(run({"edges", clocks, "--signal", "v(ref)", "--edge", "falling"}), "fall_ps_1", 755.0, 1e-6,
           "cli falling edge");
    figure(run({"edges", clocks, "--signal", "v(ref)", "--edge", "both", "--layout", "pairs"}), "rise_ps_2", 1005.0,
           1e-6, "cli rising edge");
    figure(run({"freq", clocks, "--signal", "2", "--threshold", "0.2"}), "frequency_ghz", 2.0, 1e-9,
           "cli explicit threshold");

    // the clock source drives 1 kohm, so mW and mA come out of volts directly
    figure(run({"power", supply, "--current", "i(vclk)", "--supply", "v(clk)", "--from", "20e-12", "--to", "895e-12"}),
           "power_mw", 0.49 * (46.25 + 20.0 / 3) / 125, 1e-9, "cli power on a resistor");
    figure(run({"power", supply, "--current", "2", "--vdd", "0.7", "--from", "20e-12", "--to", "895e-12"}),
           "current_ma", 0.7 * (46.25 + 10.0) / 125, 1e-9, "cli mean current");

    figure(run({"worst", "max", "1", "3"}), "worst", 3, 0, "cli worst max ascending");
    figure(run({"worst", "max", "3", "1"}), "worst", 3, 0, "cli worst max descending");
    figure(run({"worst", "min", "1", "3"}), "worst", 1, 0, "cli worst min ascending");
    figure(run({"worst", "min", "3", "1"}), "worst", 1, 0, "cli worst min descending");
    figure(run({"worst", "farthest", "--target", "50", "48.1", "51.2"}), "worst", 48.1, 0, "cli worst farthest");

    // spur on a written file in the plain layout
    const double beta = 0.02;
    const Trace sine = modulated_sine(8e9, beta, 0.0, 41e-9);
    const std::string spur_file = (scratch / "spur.txt").string();
    {
        std::ofstream out(spur_file);
        out.precision(12);
        for (std::size_t i = 0; i < sine.time.size(); ++i)
            out << sine.time[i] << " " << sine.value[i] << "\n";
    }
    const Run spur = run({"spur", spur_file, "--signal", "1"});
    figure(spur, "spur_dbc", bessel_dbc(beta), 0.2, "cli spur fft");
    figure(spur, "spur_edge_dbc", bessel_dbc(beta), 0.2, "cli spur edges");

    // missing and garbled input
    fails({"freq", cases + "/no_such_file.txt", "--signal", "1"}, "cli missing file fails");
    fails({"freq", cases + "/empty.txt", "--signal", "1"}, "cli empty file fails");
    fails({"freq", cases + "/header_only.txt", "--signal", "1"}, "cli header only fails");
    fails({"freq", cases + "/garbled_token.txt", "--signal", "1"}, "cli garbled token fails", "garbled_token.txt:9:");
    fails({"duty", cases + "/ragged.txt", "--signal", "1"}, "cli ragged row fails", "ragged.txt:12:");
    fails({"freq", cases + "/time_backwards.txt", "--signal", "1"}, "cli time going back fails");
    fails({"freq", cases + "/flat.txt", "--signal", "1"}, "cli flat signal fails", "swings only");
    fails({"edges", cases + "/flat.txt", "--signal", "1", "--threshold", "0.35"}, "cli flat edges fail", "never crosses");
    fails({"duty", cases + "/flat.txt", "--signal", "v(out)", "--threshold", "0.35"}, "cli flat duty fails");
    fails({"power", cases + "/empty.txt", "--current", "1", "--vdd", "0.7"}, "cli power empty fails");
    fails({"spur", clocks, "--signal", "1"}, "cli spur short record fails");
    fails({"power", supply, "--current", "2", "--vdd", "0.7", "--to", "2e-9"}, "cli power window past data fails");
    fails({"freq", clocks, "--signal", "v(clk)", "--from", "5e-9"}, "cli window after data fails");

    // usage errors
    fails({}, "cli no arguments fails");
    fails({"bogus", clocks}, "cli unknown command fails");
    fails({"freq", clocks}, "cli missing signal fails");
    fails({"freq", clocks, "--signal"}, "cli missing option value fails");
    fails({"freq", clocks, "--signal", "1", "--from", "1ns"}, "cli bad number fails");
    fails({"freq", clocks, "--signal", "9"}, "cli signal out of range fails");
    fails({"freq", clocks, "--signal", "v(nope)"}, "cli unknown signal fails");
    fails({"freq", clocks, "--signal", "1", "--colour", "red"}, "cli unknown option fails");
    fails({"freq", clocks, supply, "--signal", "1"}, "cli two files fail");
    fails({"power", supply, "--current", "2"}, "cli power without supply fails");
    fails({"worst", "max"}, "cli worst without values fails");
    fails({"worst", "max", "1", "x"}, "cli worst garbled value fails");
    fails({"worst", "farthest", "1", "2"}, "cli worst farthest without target fails");
    fails({"spur", clocks, "--signal", "1", "--window", "flat-top"}, "cli unknown window fails");
}

// the built program, through the shell

int shell(const std::string& arguments, const std::string& output)
{
    const std::string line = "'" + program + "' " + arguments + " > '" + output + "' 2>&1";
    const int status = std::system(line.c_str());
    return status == -1 || !WIFEXITED(status) ? -1 : WEXITSTATUS(status);
}

std::string slurp(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

void test_program()
{
    const std::string output = (scratch / "program.txt").string();
    const int good = shell("freq '" + cases + "/clock_pairs.txt' --signal 'v(clk)'", output);
    check(good == 0 && slurp(output).rfind("frequency_ghz = 8\n", 0) == 0, "program freq runs",
          "status " + std::to_string(good) + ": " + slurp(output));
    const std::vector<std::string> broken = {"freq '" + cases + "/no_such_file.txt' --signal 1",
                                             "freq '" + cases + "/empty.txt' --signal 1",
                                             "freq '" + cases + "/garbled_token.txt' --signal 1",
                                             "duty '" + cases + "/ragged.txt' --signal 1",
                                             "freq '" + cases + "/flat.txt' --signal 1"};
    for (const std::string& arguments : broken) {
        const int status = shell(arguments, output);
        check(status > 0 && slurp(output).find("meas") == 0, "program fails: " + arguments,
              "status " + std::to_string(status));
    }
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    if (argc > 2)
        program = argv[2];

    std::string pattern = (std::filesystem::temp_directory_path() / "meas_test.XXXXXX").string();
    const char* made = mkdtemp(pattern.data());
    if (!made) {
        std::cout << "cannot make a scratch folder\n0 passed, 1 failed\n";
        return 1;
    }
    scratch = made;

    const std::vector<std::pair<const char*, void (*)()>> groups = {
        {"edges", test_edges}, {"frequency", test_frequency}, {"count", test_count}, {"phase", test_phase},
        {"duty", test_duty},   {"spur", test_spur},           {"power", test_power}, {"worst", test_worst},
        {"reading", test_reading}, {"command", test_command}, {"program", test_program}};
    for (const auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            check(false, std::string(group.first) + " group stopped", error.what());
        }
    }

    std::filesystem::remove_all(scratch);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
