#include "ilfd.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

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
    check(std::fabs(value - expected) <= tolerance, what + ": " + std::to_string(value) + " against " +
                                                        std::to_string(expected));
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

std::vector<double> edges(double first, double period, double stop)
{
    std::vector<double> times;
    for (double t = first; t < stop; t += period)
        times.push_back(t);
    return times;
}

ilfd::LockRange range(int code, double low, double high)
{
    ilfd::LockRange result;
    result.code = code;
    result.low = low;
    result.high = high;
    result.free_running = (low + high) / 4;
    return result;
}

void judge_tests()
{
    const ilfd::Step running{8, 8e9, 10e-9, 2e-9};
    const meas::Window window{2e-9, 10e-9};
    const auto input = edges(0.0, 125e-12, 10e-9);

    auto half = ilfd::judge_step(running, input, edges(30e-12, 250e-12, 10e-9), window);
    check(half.divide == 2, "a 4 GHz output on an 8 GHz input divides by 2");
    check_near(half.input, 8e9, 1e6, "input frequency");
    check_near(half.output, 4e9, 1e6, "output frequency");

    auto third = ilfd::judge_step(running, input, edges(30e-12, 375e-12, 10e-9), window);
    check(third.divide == 3, "a third of the input divides by 3");

    auto drifting = ilfd::judge_step(running, input, edges(30e-12, 260e-12, 10e-9), window);
    check(drifting.divide == 0, "an output 4 % slow is not locked");
    check(drifting.phase_spread > 0.03, "a drifting output spreads in phase");

    auto swapped = ilfd::judge_step(running, edges(30e-12, 250e-12, 10e-9), input, window);
    check(swapped.divide == 0, "input and output swapped is not a lock");

    const ilfd::Step stopped{3, 0.0, 10e-9, 2e-9};
    auto free = ilfd::judge_step(stopped, {}, edges(10e-12, 1.0 / 3e9, 10e-9), window);
    check_near(free.output, 3e9, 1e6, "free-running frequency with the input stopped");
    check(free.divide == 0, "a stopped step never counts as locked");

    check_throws([&] { ilfd::judge_step(running, {1e-9}, edges(30e-12, 250e-12, 10e-9), window); },
                 "a running step without input edges");
    auto garbled = edges(30e-12, 250e-12, 10e-9);
    std::swap(garbled[12], garbled[13]);
    check_throws([&] { ilfd::judge_step(running, input, garbled, window); }, "output edges out of order");
}

void sar_tests()
{
    // free-running frequencies 2.0 GHz times 1.06 per code
    std::vector<double> table;
    for (int code = 0; code < ilfd::code_count; ++code)
        table.push_back(2e9 * std::pow(1.06, code));

    check(ilfd::sar_code(table, 2 * table[9]) == 9, "a target on a code keeps that code");
    check(ilfd::sar_code(table, 2 * table[9] * 1.04) == 10, "the neighbour above wins when nearer");
    check(ilfd::sar_code(table, 2 * table[9] * 1.02) == 9, "the searched code wins when nearer");
    check(ilfd::sar_code(table, 1e9) == 0, "a target below every code keeps code 0");
    check(ilfd::sar_code(table, 20e9) == 15, "a target above every code keeps code 15");
    check_throws([&] { ilfd::sar_code({2e9, 3e9}, 5e9); }, "a table of two codes");
}

void margin_tests()
{
    check_near(ilfd::margin_pct(range(0, 4e9, 6e9), 5e9), 20.0, 1e-9, "a centred input");
    check_near(ilfd::margin_pct(range(0, 4.5e9, 6e9), 5e9), 10.0, 1e-9, "the low edge nearer");
    check_near(ilfd::margin_pct(range(0, 4e9, 5.5e9), 5e9), 10.0, 1e-9, "the high edge nearer");
    check(ilfd::margin_pct(range(0, 5.5e9, 6e9), 5e9) < 0, "an input below the range has a negative margin");

    // the best code changes at 6 GHz, where both ranges leave 1/15
    const auto a = range(0, 3.9e9, 6.4e9);
    const auto b = range(1, 5.6e9, 8.8e9);
    double input = 0.0;
    check_near(ilfd::worst_margin_pct({a, b}, 5e9, 8e9, &input), 100.0 / 15, 1e-3, "worst of two ranges");
    check_near(input, 6e9, 2e6, "worst input of two ranges");
    check_near(ilfd::worst_margin_pct({b, a}, 5e9, 8e9), 100.0 / 15, 1e-3, "worst of two ranges, other order");
    check_near(ilfd::worst_margin_pct({range(0, 3e9, 10e9)}, 5e9, 8e9, &input), 25.0, 1e-9, "one wide range");
    check_near(input, 8e9, 2e6, "one wide range is worst at its top input");
    check_throws([] { ilfd::worst_margin_pct({}, 5e9, 8e9); }, "no ranges");
}

void band_tests()
{
    std::vector<double> table;
    for (int band = 0; band < 32; ++band)
        table.push_back(4e9 * std::pow(1.03, band));
    check_near(ilfd::band_of(table, 4e9 * std::pow(1.03, 10.5)), 10.5, 1e-9, "between bands 10 and 11");
    check_near(ilfd::band_of(table, 4e9 * std::pow(1.03, 31)), 31.0, 1e-9, "top band");
    check_near(ilfd::band_of(table, 4e9 / 1.03), -1.0, 1e-9, "one band below the table");
    auto reversed = table;
    std::swap(reversed[4], reversed[5]);
    check_throws([&] { ilfd::band_of(reversed, 5e9); }, "a table out of order");
    check_throws([] { ilfd::band_of({4e9}, 4e9); }, "a table of one band");
}

}

int main()
{
    try {
        judge_tests();
        sar_tests();
        margin_tests();
        band_tests();
    } catch (const std::exception& error) {
        std::cout << "FAIL unexpected: " << error.what() << "\n";
        ++failed;
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
