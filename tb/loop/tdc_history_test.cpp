#include "tdc.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace {

using bench::HistoryProbe;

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

// ideal samplers 6 ps apart from 0 ps, each threshold moved by shift[sampler] after a decision
// of 1, probed every 0.1 ps within 2 ps of the threshold after either decision
std::vector<HistoryProbe> probes_with(const std::vector<double>& shift)
{
    std::vector<HistoryProbe> probes;
    for (int sampler = 0; sampler < bench::history_samplers; ++sampler)
        for (int previous = 0; previous < 2; ++previous) {
            const double threshold = 6e-12 * sampler + 0.03e-12 + (previous ? shift[sampler] : 0.0);
            for (int k = -20; k <= 20; ++k) {
                const double offset = 6e-12 * sampler + k * 0.1e-12;
                probes.push_back({sampler, previous, offset, offset > threshold});
            }
        }
    return probes;
}

}

int main()
{
    const double resolution = 0.25e-12;

    // known shifts: tap 5 by -0.8 ps, window qb1 by +0.6 ps, every other sampler by 0.1 ps
    std::vector<double> shift(bench::history_samplers, 0.1e-12);
    shift[5] = -0.8e-12;
    shift[17] = 0.6e-12;
    const auto known = bench::analyse_history(probes_with(shift), resolution);
    check_near(known.tdc_shift, 0.8e-12, 0.1e-12, "largest tap shift");
    check_near(known.window_shift, 0.6e-12, 0.1e-12, "largest window shift");
    check_near(known.after_zero[5], 30.03e-12, 0.05e-12, "tap 5 after a 0");
    check_near(known.after_one[5], 29.23e-12, 0.05e-12, "tap 5 after a 1");
    check_near(known.after_one[17] - known.after_zero[17], 0.6e-12, 0.1e-12, "qb1 shift keeps its sign");
    check(known.after_zero.size() == 20 && known.after_one.size() == 20, "a threshold for every sampler");

    // twice the shift reads twice
    auto doubled = shift;
    doubled[5] = -1.6e-12;
    check_near(bench::analyse_history(probes_with(doubled), resolution).tdc_shift, 1.6e-12, 0.1e-12,
               "twice the shift");

    // the worst is picked whichever sign it has, and in either tap order
    auto up = shift;
    up[5] = 0.8e-12;
    up[9] = -0.3e-12;
    check_near(bench::analyse_history(probes_with(up), resolution).tdc_shift, 0.8e-12, 0.1e-12, "positive worst");
    auto later = shift;
    later[5] = 0.3e-12;
    later[12] = -0.8e-12;
    check_near(bench::analyse_history(probes_with(later), resolution).tdc_shift, 0.8e-12, 0.1e-12,
               "worst on a later tap");
    auto window_first = shift;
    window_first[16] = -0.6e-12;
    window_first[17] = 0.2e-12;
    check_near(bench::analyse_history(probes_with(window_first), resolution).window_shift, 0.6e-12, 0.1e-12,
               "window worst on in1's low edge");

    // probes in reverse order give the same thresholds
    auto reversed = probes_with(shift);
    std::reverse(reversed.begin(), reversed.end());
    const auto back = bench::analyse_history(reversed, resolution);
    check_near(back.after_one[5], known.after_one[5], 1e-18, "reverse order");
    check_near(back.tdc_shift, known.tdc_shift, 1e-18, "reverse order shift");

    // no shift reads as none
    const auto none = bench::analyse_history(probes_with(std::vector<double>(bench::history_samplers, 0.0)), resolution);
    check_near(none.tdc_shift, 0.0, 0.05e-12, "no shift");

    // garbled input fails: a decision flipped against its neighbours, a sampler never probed
    // after a 1, a wide gap, a sampler out of range, a level that is no decision, no offset
    auto flipped = probes_with(shift);
    for (auto& probe : flipped)
        if (probe.sampler == 3 && probe.previous == 0 && probe.offset < 17e-12)
            probe.decision = 1;
    check_throws([&] { bench::analyse_history(flipped, resolution); }, "a 1 below a 0 fails");
    auto swapped = probes_with(shift);
    for (auto& probe : swapped)
        if (probe.sampler == 8)
            probe.decision = !probe.decision;
    check_throws([&] { bench::analyse_history(swapped, resolution); }, "decisions falling with the offset fail");
    auto one_sided = probes_with(shift);
    one_sided.erase(std::remove_if(one_sided.begin(), one_sided.end(),
                                   [](const HistoryProbe& p) { return p.sampler == 19 && p.previous == 1; }),
                    one_sided.end());
    check_throws([&] { bench::analyse_history(one_sided, resolution); }, "a missing history fails");
    auto all_high = probes_with(shift);
    for (auto& probe : all_high)
        if (probe.sampler == 0)
            probe.decision = 1;
    check_throws([&] { bench::analyse_history(all_high, resolution); }, "a threshold never crossed fails");
    auto sparse = probes_with(shift);
    sparse.erase(std::remove_if(sparse.begin(), sparse.end(),
                                [](const HistoryProbe& p) {
                                    return p.sampler == 2 && std::fabs(p.offset - 12e-12) < 0.45e-12;
                                }),
                 sparse.end());
    check_throws([&] { bench::analyse_history(sparse, resolution); }, "an undecided threshold fails");
    auto outside = probes_with(shift);
    outside.push_back({20, 0, 0.0, 0});
    check_throws([&] { bench::analyse_history(outside, resolution); }, "an unknown sampler fails");
    auto level = probes_with(shift);
    level[7].decision = 2;
    check_throws([&] { bench::analyse_history(level, resolution); }, "a level that is no decision fails");
    auto missing = probes_with(shift);
    missing[11].offset = NAN;
    check_throws([&] { bench::analyse_history(missing, resolution); }, "a probe with no offset fails");
    check_throws([&] { bench::analyse_history({}, resolution); }, "no probes fail");

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
