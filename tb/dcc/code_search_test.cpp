#include "code_search.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace {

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

// the bench's earlier search: one bit a probe from the top, code 0 when nothing is at or below
int bisection(int bits, double target, const std::function<double(int)>& frequency)
{
    int code = 0;
    for (int bit = bits - 1; bit >= 0; --bit) {
        const int trial = code | (1 << bit);
        if (frequency(trial) <= target)
            code = trial;
    }
    return code;
}

struct Curve {
    std::string name;
    int bits;
    std::function<double(int)> frequency;
};

}

int main()
{
    const std::vector<Curve> curves = {
        {"bands, period linear", 5, [](int c) { return 1 / (243e-12 - 4.75e-12 * c); }},
        {"fine codes, period linear", 8, [](int c) { return 1 / (129.22e-12 - 0.0265e-12 * c); }},
        {"bands, period curved", 5, [](int c) { return 1 / (243e-12 - 7e-12 * c + 0.08e-12 * c * c); }},
        {"fine codes, frequency linear", 8, [](int c) { return 7.7e9 + 1.3e6 * c; }},
        {"fine codes, flat runs", 8, [](int c) { return 7.7e9 + 2.6e6 * (c / 2); }},
        {"fine codes, one jump", 8, [](int c) { return 7.7e9 + 1e6 * c + (c >= 100 ? 1e8 : 0); }},
    };

    for (const Curve& curve : curves) {
        const int last = (1 << curve.bits) - 1;
        std::vector<double> targets = {curve.frequency(0) * 0.9, curve.frequency(last) * 1.1};
        for (int c = 0; c <= last; ++c) {
            targets.push_back(curve.frequency(c));
            if (c < last)
                targets.push_back(0.5 * (curve.frequency(c) + curve.frequency(c + 1)));
        }

        int mismatches = 0, most_probes = 0, all_probes = 0;
        for (const double target : targets) {
            int probes = 0;
            const int found = dcc::largest_at_or_below(0, last, target, [&](int c) {
                ++probes;
                return curve.frequency(c);
            });
            if (found != bisection(curve.bits, target, curve.frequency))
                ++mismatches;
            most_probes = std::max(most_probes, probes);
            all_probes += probes;
        }
        const double mean_probes = static_cast<double>(all_probes) / targets.size();
        check(mismatches == 0, curve.name + ": same code as the bisection at every target");
        check(most_probes <= 2 * curve.bits + 2, curve.name + ": at most " + std::to_string(2 * curve.bits + 2) +
                                                     " probes, took " + std::to_string(most_probes));
        if (curve.name.find("period linear") != std::string::npos)
            check(mean_probes < curve.bits, curve.name + ": fewer probes than the bisection on average, took " +
                                                std::to_string(mean_probes));
    }

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
