#include "edge_noise.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    check(std::fabs(value - expected) <= tolerance,
          what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

void check_throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
        check(false, what + " did not fail");
    } catch (const std::exception&) {
        check(true, what);
    }
}

// 1e-24 A^2/Hz of white current over 10 ps, against 100 uA at the crossing:
// sqrt(1e-24 / 2 * 10e-12) / 100e-6 = 22.4 fs
void test_white()
{
    bench::EdgeSamples samples{{1e-24, 1e-24, 1e-24}, {1e-24, 1e-24, 1e-24}, 10e-12};
    double white = 0, flicker = 0;
    bench::edge_timing(samples, 100e-6, white, flicker);
    check_near(white * 1e15, std::sqrt(0.5e-35) / 100e-6 * 1e15, 1e-9, "white noise over the edge");
    check_near(flicker, 0.0, 1e-30, "no flicker where 1 MHz and 1 GHz agree");

    double negative = 0;
    bench::edge_timing(samples, -100e-6, negative, flicker);
    check_near(negative, white, 1e-30, "a falling edge's current counts by its size");

    bench::EdgeSamples uneven{{0, 0, 0}, {3e-24, 0, 0}, 10e-12};
    bench::edge_timing(uneven, 100e-6, white, flicker);
    check_near(white * 1e15, std::sqrt(3e-24 / 2 * 10e-12 / 3) / 100e-6 * 1e15, 1e-9,
               "each point stands for its third of the edge");
}

// K = 1e-18 A^2 at every point: sqrt(K) T / I over ln(125 MHz / 10 kHz)
void test_flicker()
{
    const double white = 1e-24, k = 1e-18;
    bench::EdgeSamples samples{{white + k / 1e6, white + k / 1e6}, {white, white}, 10e-12};
    double w = 0, f = 0;
    bench::edge_timing(samples, 100e-6, w, f);
    check_near(f * 1e15, std::sqrt(k) * 10e-12 / 100e-6 * std::sqrt(std::log(12500.0)) * 1e15, 1e-6,
               "flicker integrated over the model's band");
}

void test_failures()
{
    double white = 0, flicker = 0;
    check_throws([&] { bench::edge_timing({{}, {}, 10e-12}, 1e-4, white, flicker); }, "no points");
    check_throws([&] { bench::edge_timing({{1e-24}, {1e-24}, 10e-12}, 0.0, white, flicker); }, "no current");
    check_throws([&] { bench::edge_timing({{1e-24}, {1e-24}, 0.0}, 1e-4, white, flicker); }, "an edge of no length");
    check_throws([&] { bench::edge_timing({{1e-24, 1e-24}, {1e-24}, 1e-11}, 1e-4, white, flicker); },
                 "unequal lists");
}

}

int main()
{
    test_white();
    test_flicker();
    test_failures();
    std::cout << "edge_noise_test: " << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
