#include "dco.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

using namespace bench;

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

bool throws(const std::function<void()>& body)
{
    try {
        body();
    } catch (const Failure&) {
        return true;
    }
    return false;
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

// bands 100 MHz apart from 4 GHz, each spanning 1.4 steps, so every overlap is 40 %
std::vector<DcoPoint> even_bands()
{
    std::vector<DcoPoint> bands;
    for (int b = 0; b < dco_bands; ++b) {
        const double low = 4e9 + 100e6 * b;
        bands.push_back({b, 0, low, 0.0, 4});
        bands.push_back({b, 255, low + 140e6, 0.0, 4});
    }
    return bands;
}

void test_overlap()
{
    int worst = -1;
    check(near(overlap_percent(even_bands(), &worst), 40.0, 1e-6), "overlap of even bands is 40 %");

    auto bands = even_bands();
    bands[2 * 3 + 1].frequency -= 20e6;
    bands[2 * 20 + 1].frequency -= 10e6;
    check(near(overlap_percent(bands, &worst), 20.0, 1e-6) && worst == 3, "worst overlap found early in the table");

    bands = even_bands();
    bands[2 * 3 + 1].frequency -= 10e6;
    bands[2 * 20 + 1].frequency -= 20e6;
    check(near(overlap_percent(bands, &worst), 20.0, 1e-6) && worst == 20, "worst overlap found late in the table");

    // a band below its predecessor, as with the coarse bits reversed
    bands = even_bands();
    std::swap(bands[2 * 16], bands[2 * 1]);
    std::swap(bands[2 * 16 + 1], bands[2 * 1 + 1]);
    for (int b : {1, 16}) {
        bands[2 * b].band = b;
        bands[2 * b + 1].band = b;
    }
    check(overlap_percent(bands) < 0.0, "bands out of order give a negative overlap");

    bands = even_bands();
    bands.pop_back();
    check(throws([&] { overlap_percent(bands); }), "a short band table fails");
    bands = even_bands();
    bands[5].fine = 128;
    check(throws([&] { overlap_percent(bands); }), "a garbled band table fails");
}

// rising edges of a 125 ps ring whose cycles carry a repeating load pattern
std::vector<double> patterned_edges(int count, const std::vector<double>& pattern)
{
    std::vector<double> edges;
    double t = 1e-9;
    for (int n = 0; n < count; ++n) {
        edges.push_back(t);
        t += 125e-12 + pattern[n % pattern.size()];
    }
    return edges;
}

void test_pattern_free_period()
{
    int periods = 0;
    check(near(pattern_free_period(patterned_edges(5, {0.0}), &periods), 125e-12, 1e-20) && periods == 4,
          "five edges of a plain ring give its period over four periods");
    check(near(pattern_free_period(patterned_edges(5, {0.1e-12, -0.1e-12})), 125e-12, 1e-20),
          "a pattern of two cycles cancels");
    check(near(pattern_free_period(patterned_edges(5, {0.2e-12, -0.05e-12, -0.15e-12})), 125e-12, 1e-20),
          "a pattern of three cycles cancels");
    check(near(pattern_free_period(patterned_edges(13, {0.2e-12, -0.05e-12, -0.15e-12}), &periods), 125e-12,
               1e-20) && periods == 12,
          "thirteen edges use twelve periods");
    check(near(pattern_free_period(patterned_edges(6, {0.1e-12, -0.1e-12}), &periods), 125e-12, 1e-20) &&
              periods == 4,
          "an odd count of periods drops the last one");
    check(!near(pattern_free_period(patterned_edges(5, {0.0, 0.0, 0.0, 0.6e-12})), 125e-12, 1e-14),
          "a pattern of four cycles is not cancelled");

    auto doubled = patterned_edges(9, {0.0});
    for (double& edge : doubled)
        edge *= 2;
    check(near(pattern_free_period(doubled), 2 * 125e-12, 1e-20), "twice the period reads twice");

    auto swapped = patterned_edges(9, {0.0});
    std::swap(swapped[3], swapped[4]);
    check(throws([&] { pattern_free_period(swapped); }), "swapped edges fail");
    check(throws([&] { pattern_free_period(patterned_edges(4, {0.0})); }), "four edges fail");
    check(throws([&] { pattern_free_period({}); }), "no edges fail");
}

void test_pick_band()
{
    // band 7 spans 4.70 to 4.84 GHz and band 8 spans 4.80 to 4.94 GHz
    int fine = -1;
    const auto bands = even_bands();
    check(pick_band(bands, 4.87e9, &fine) == 8 && fine > 110 && fine < 145, "target in one band");
    check(pick_band(bands, 4.835e9) == 8, "target high in band 7 picks band 8");
    check(pick_band(bands, 4.805e9) == 7, "target low in band 8 picks band 7");
    check(throws([&] { pick_band(bands, 9e9); }), "a target above every band fails");
    check(throws([&] { pick_band(bands, 3e9); }), "a target below every band fails");
}

std::vector<int> carry_codes()
{
    std::vector<int> codes{255};
    for (int k = 0; k < 8; ++k) {
        codes.push_back((1 << k) - 1);
        codes.push_back(1 << k);
    }
    return codes;
}

void test_fine()
{
    const double start = 125e-12, lsb = 0.02e-12;
    auto codes = carry_codes();
    std::vector<double> periods;
    for (int code : codes)
        periods.push_back(start - code * lsb);
    FineAnalysis fine = analyse_fine(codes, periods);
    check(near(fine.lsb_period, lsb, 1e-18) && fine.dnl_lsb < 1e-6 && fine.table_fit_lsb < 1e-6,
          "equal units give no dnl");
    check(near(1.0 / fine.table[100], start - 100 * lsb, 1e-17), "fitted table at an unmeasured code");

    // bit 7 half an lsb heavy and bit 6 half an lsb light
    periods.clear();
    for (int code : codes)
        periods.push_back(start - code * lsb - ((code >> 7) & 1) * 0.5 * lsb + ((code >> 6) & 1) * 0.5 * lsb);
    fine = analyse_fine(codes, periods);
    check(near(fine.dnl_lsb, 1.0, 0.02), "carry 127 to 128 shows the two bits' error");

    periods.back() = std::nan("");
    check(throws([&] { analyse_fine(codes, periods); }), "a missing period fails");
    codes.pop_back();
    periods.pop_back();
    codes.erase(codes.begin());
    periods.erase(periods.begin());
    check(throws([&] { analyse_fine(codes, periods); }), "a table without code 255 fails");
    std::vector<double> rising;
    for (int code : carry_codes())
        rising.push_back(start + code * lsb);
    check(throws([&] { analyse_fine(carry_codes(), rising); }), "a code that lowers the frequency fails");
}

void test_kicks()
{
    const double period = 125e-12;
    std::vector<double> reference, kicked, kick_times;
    const std::vector<double> steps{0.3e-12, -0.5e-12, 0.2e-12};
    for (int i = 0; i < 3; ++i)
        kick_times.push_back(1e-9 + (3 * i + 0.4) * period);
    for (int n = 0; n < 20; ++n) {
        const double t = 0.5e-9 + n * period;
        reference.push_back(t);
        double shift = 0.0;
        for (int i = 0; i < 3; ++i)
            if (t > kick_times[i])
                shift += steps[i];
        kicked.push_back(t + shift);
    }
    const auto found = kick_steps(kicked, reference, kick_times, period);
    check(found.size() == 3 && near(found[0], 0.3e-12, 1e-16) && near(found[1], -0.5e-12, 1e-16) &&
              near(found[2], 0.2e-12, 1e-16),
          "kick steps of both signs");
    check(throws([&] { kick_steps({}, reference, kick_times, period); }), "no kicked edges fails");
    std::vector<double> cut(kicked.begin(), kicked.begin() + 10);
    check(throws([&] { kick_steps(cut, reference, kick_times, period); }), "a kicked run that stops early fails");
}

void test_noise()
{
    DcoNoise noise;
    noise.thermal = 1e3;
    check(near(noise.dbc(1e6), -90.0, 1e-9), "thermal part falls 20 dB a decade");
    noise.flicker = 1e9;
    check(near(noise.dbc(1e5), 10 * std::log10(1e3 / 1e10 + 1e9 / 1e15), 1e-9), "flicker part falls 30 dB a decade");
}

}

int main()
{
    test_overlap();
    test_pick_band();
    test_pattern_free_period();
    test_fine();
    test_kicks();
    test_noise();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
