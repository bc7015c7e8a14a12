#include "tdc.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace {

using bench::TdcSample;

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << "\n";
    }
}

void check_near(double value, double expected, double tolerance, const std::string& name)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok)
        std::cout << name << ": " << value << " against " << expected << "\n";
    check(ok, name);
}

void check_throws(const std::function<void()>& body, const std::string& name)
{
    bool threw = false;
    try {
        body();
    } catch (const bench::Failure&) {
        threw = true;
    }
    check(threw, name);
}

// an ideal line: thresholds at first + k step for readings k = 1 .. 16, windows around centre
std::vector<TdcSample> staircase(double step, double setpoint, double centre, double dt, double dt2, double spacing,
                                 double from, double to)
{
    const double first = setpoint - 7.5 * step;
    std::vector<TdcSample> samples;
    for (double offset = from; offset <= to; offset += spacing) {
        TdcSample sample;
        sample.offset = offset;
        sample.reading = std::clamp(static_cast<int>(std::floor((offset - first) / step)) + 1, 0, 16);
        sample.in1 = std::fabs(offset - centre) < dt;
        sample.in2 = std::fabs(offset - centre) < dt2;
        sample.drive_delay = 9e-12;
        samples.push_back(sample);
    }
    return samples;
}

}

int main()
{
    // known line: 6 ps taps, set point 30 ps, windows of 18 and 39 ps centred 1 ps late
    const auto line = staircase(6e-12, 30e-12, 31e-12, 18e-12, 39e-12, 0.7e-12, -30e-12, 90e-12);
    const auto figures = bench::analyse_tdc(line);
    check_near(figures.step, 6e-12, 0.1e-12, "step of a known line");
    check_near(figures.setpoint, 30e-12, 0.4e-12, "set point of a known line");
    check_near(figures.window_centre, 31e-12, 0.4e-12, "in1 centre");
    check_near(figures.dt, 18e-12, 0.4e-12, "dT");
    check_near(figures.dt2, 39e-12, 0.4e-12, "2dT");
    check_near(figures.drive_delay, 9e-12, 1e-15, "drive delay");
    check(std::is_sorted(figures.offsets.begin(), figures.offsets.end()), "samples returned by offset");

    // twice the step must read as twice the step, not as the same line
    const auto wide = bench::analyse_tdc(staircase(12e-12, 60e-12, 60e-12, 36e-12, 78e-12, 1.3e-12, -60e-12, 180e-12));
    check_near(wide.step, 12e-12, 0.2e-12, "twice the step");

    // the same samples in reverse order give the same figures
    auto reversed = line;
    std::reverse(reversed.begin(), reversed.end());
    const auto back = bench::analyse_tdc(reversed);
    check_near(back.setpoint, figures.setpoint, 1e-16, "set point in reverse order");
    check_near(back.dt2, figures.dt2, 1e-16, "2dT in reverse order");

    // a reading that falls as the offset grows is a swapped edge
    auto swapped = line;
    for (auto& sample : swapped)
        sample.reading = 16 - sample.reading;
    check_throws([&] { bench::analyse_tdc(swapped); }, "swapped edge fails");

    // clipped readings only, or a window that never opens, must fail
    auto clipped = line;
    for (auto& sample : clipped)
        sample.reading = sample.reading > 8 ? 16 : 0;
    check_throws([&] { bench::analyse_tdc(clipped); }, "clipped readings fail");
    auto shut = line;
    for (auto& sample : shut)
        sample.in1 = 0;
    check_throws([&] { bench::analyse_tdc(shut); }, "closed in1 fails");
    check_throws([&] { bench::analyse_tdc({}); }, "no samples fail");

    // the DTC's delay: the first ref_d edge after the first ref edge from the given time on
    check_near(bench::first_delay({0.4e-9, 1.4e-9}, {0.1e-9, 0.62e-9, 1.62e-9}, 0.3e-9, 0.5e-9), 0.22e-9, 1e-18,
               "DTC delay after a known edge");
    check_near(bench::first_delay({0.4e-9, 1.4e-9}, {0.1e-9, 1.7e-9}, 1.0e-9, 0.5e-9), 0.3e-9, 1e-18,
               "DTC delay from the later edge");
    check_throws([] { bench::first_delay({0.4e-9}, {0.1e-9, 1.2e-9}, 0.3e-9, 0.5e-9); }, "delay past the longest fails");
    check_throws([] { bench::first_delay({0.4e-9}, {0.1e-9}, 0.3e-9, 0.5e-9); }, "no delayed edge fails");
    check_throws([] { bench::first_delay({}, {0.5e-9}, 0.0, 0.5e-9); }, "no launching edge fails");

    // the logic's integer-mode code: base 32 and g of 357.14 codes give 32 + 179
    const std::string wrapper = "module hcg_cosim #(\n  parameter int DTC_BASE = 32,\n  parameter int G_AT_16 = 91429,\n"
                                "  parameter int RATIO_SHIFT = 16\n) ();\n";
    check(bench::dtc_integer_code(wrapper) == 211, "integer-mode code from the wrapper");
    check(bench::dtc_integer_code("parameter int DTC_BASE = 0,\nparameter int G_AT_16 = 91904;") == 180,
          "integer-mode code rounds half up");
    check(bench::dtc_integer_code("parameter int DTC_BASE = 40,\nparameter int G_AT_16 = 182858;") == 397,
          "integer-mode code at twice g");
    check_throws([] { bench::dtc_integer_code("parameter int G_AT_16 = 91429;"); }, "missing base fails");
    check_throws([] { bench::dtc_integer_code("parameter int DTC_BASE = 32,\nparameter int G_AT_16 = 91429 * 2;"); },
                 "an expression as g fails");

    // a code read on its lines, least significant first, and a line caught mid-swing
    meas::Waveform lines;
    lines.time = {0.0, 1e-9, 2e-9};
    const double vdd = 0.7;
    for (int bit = 0; bit < 10; ++bit) {
        const double before = ((211 >> bit) & 1) ? vdd : 0.0, after = ((203 >> bit) & 1) ? vdd : 0.0;
        lines.signals.push_back({0.0, before, after});
    }
    check(bench::code_at(lines, 0, 10, 1e-9, vdd) == 211, "code on the lines");
    check(bench::code_at(lines, 0, 10, 2e-9, vdd) == 203, "code after a change");
    check_throws([&] { bench::code_at(lines, 0, 10, 1.5e-9, vdd); }, "a line mid-swing fails");
    check_throws([&] { bench::code_at(lines, 1, 10, 1e-9, vdd); }, "too few lines fail");
    check_throws([&] { bench::code_at(lines, 0, 10, 3e-9, vdd); }, "a time outside the record fails");

    // the output vectors of a vlnggen build in the order that d_cosim takes them
    const auto order = bench::cosim_outputs("/* Generated code: do not edit. */\nVL_DATA(16,dtc_out,15,0)\n"
                                            "VL_DATA(,dout,31,0)\n");
    check(order == std::vector<std::string>{"dtc_out,15,0", "dout,31,0"}, "output vectors in header order");
    const auto swapped_order = bench::cosim_outputs("VL_DATA(,dout,31,0)\nVL_DATA(16,dtc_out,15,0)\n");
    check(swapped_order.front() == "dout,31,0" && swapped_order.size() == 2, "output vectors in the other order");
    check_throws([] { bench::cosim_outputs("/* nothing */\n"); }, "a header without vectors fails");
    check_throws([] { bench::cosim_outputs("VL_DATA(16,dtc_out,15)\n"); }, "a garbled vector line fails");

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
