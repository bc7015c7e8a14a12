#include "dtc.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <string>
#include <vector>

namespace {

int passed = 0;
int failed = 0;

constexpr double ps = 1e-12;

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

double centred(int code)
{
    return 2.0 * code / (bench::dtc_codes - 1) - 1;
}

bench::DtcFigures curve(const std::function<double(int)>& delay)
{
    bench::DtcFigures figures;
    for (int c = 0; c < bench::dtc_codes; ++c)
        figures.delay.push_back(delay(c));
    bench::analyse_dtc(figures);
    return figures;
}

void straight_lines()
{
    const auto half = curve([](int c) { return 100 * ps + 0.5 * ps * c; });
    check_near(half.lsb / ps, 0.5, 1e-9, "lsb of a 0.5 ps line");
    check_near(half.range / ps, 511.5, 1e-6, "range of a 0.5 ps line");
    check(half.monotonic, "a rising line is monotonic");
    check_near(half.dnl_max, 0, 1e-6, "dnl of a line");
    check_near(half.inl_max, 0, 1e-6, "inl of a line");
    check_near(half.bow_line / ps, 0, 1e-6, "bow after a line of a line");
    check_near(half.bow_parabola / ps, 0, 1e-6, "bow after a parabola of a line");

    const auto whole = curve([](int c) { return 100 * ps + 1.0 * ps * c; });
    check_near(whole.lsb / ps, 1.0, 1e-9, "lsb of a 1 ps line");
    check_near(whole.range / ps, 1023, 1e-6, "range of a 1 ps line");
}

void steps()
{
    // a fall of one lsb at the major carry, and the same curve's other steps slightly above one lsb
    const auto falling = curve([](int c) { return 0.5 * ps * c - (c >= 512 ? 1.0 * ps : 0.0); });
    check(!falling.monotonic, "a fall at 511 to 512 is not monotonic");
    check_near(falling.lsb / ps, 0.5 * 1021 / 1023, 1e-9, "lsb of the curve with a fall");
    check_near(falling.dnl_max, -0.5 / (0.5 * 1021 / 1023) - 1, 1e-6, "dnl of a fall keeps its sign");
    // the end-point line passes half an lsb below code 511 and above code 512
    check_near(falling.inl_max, 1.0 * 1023 / 1021, 1e-3, "inl of a fall, largest just before it");

    // the worst step rising instead: a gap of three lsb at code 300
    const auto gap = curve([](int c) { return 0.5 * ps * c + (c >= 300 ? 1.5 * ps : 0.0); });
    check(gap.monotonic, "a gap is still monotonic");
    check(gap.dnl_max > 2.9 && gap.dnl_max < 3.1, "dnl of a gap is the gap less one lsb, positive");
    check(gap.inl_max > 0, "inl of an early gap is positive");

    // a flat step is not monotonic either
    const auto flat = curve([](int c) { return 0.5 * ps * (c == 700 ? 699 : c); });
    check(!flat.monotonic, "a repeated delay is not monotonic");
}

void bows()
{
    // a parabola of 3 ps on top of the line: the line's residual peaks at the ends, 2/3 of it
    // after the sampled mean of x^2, and a parabola leaves nothing
    const double mean_square = (bench::dtc_codes + 1.0) / (3.0 * (bench::dtc_codes - 1.0));
    for (double size : {3.0, -3.0}) {
        const auto bowed = curve([size](int c) { return 0.5 * ps * c + size * ps * centred(c) * centred(c); });
        check_near(bowed.bow_line / ps, std::fabs(size) * (1 - mean_square), 1e-3, "bow after a line of a parabola");
        check_near(bowed.bow_parabola / ps, 0, 1e-6, "bow after a parabola of a parabola");
        check_near(bowed.inl_max, -size / 0.5, 0.02, "inl of a parabola at its middle, with its sign");
        check_near(bowed.lsb / ps, 0.5, 1e-9, "a parabola's ends keep the lsb");
    }

    // a cubic of 2 ps: a parabola takes out 3/5 of x and leaves 0.4 of the cubic at the ends
    const auto cubic = curve([](int c) { return 0.5 * ps * c + 2 * ps * std::pow(centred(c), 3); });
    check_near(cubic.bow_parabola / ps, 0.8, 0.01, "bow after a parabola of a cubic");
    check(cubic.bow_line > 0.75 * ps, "bow after a line of a cubic is not smaller than after a parabola");
}

void built_curves()
{
    const auto codes = bench::dtc_curve_codes();
    check(codes.size() == 28 && codes.front() == 0 && codes.back() == 1023, "28 simulated codes from 0 to 1023");
    for (int code : {1, 64, 127, 128, 511, 512, 895, 896})
        check(std::find(codes.begin(), codes.end(), code) != codes.end(), "code " + std::to_string(code) + " simulated");

    // a straight line comes back exactly
    std::map<int, double> line;
    for (int code : codes)
        line[code] = 200 * ps + 0.5 * ps * code;
    const auto straight = bench::build_dtc_curve(line);
    check(straight.size() == 1024, "the built curve holds every code");
    check_near(straight[700] / ps, 550, 1e-9, "a built code on a line");
    check_near(straight[1023] / ps, 711.5, 1e-9, "full code on a line");

    // bit 0 twice its weight: each segment's simulated span grows by the same half picosecond as
    // bits 0 to 6 do, so bit 0 keeps its doubled weight in every segment
    auto heavy = line;
    for (auto& entry : heavy)
        if (entry.first % 2 == 1)
            entry.second += 0.5 * ps;
    const auto doubled = bench::build_dtc_curve(heavy);
    check_near((doubled[1] - doubled[0]) / ps, 1.0, 1e-9, "a doubled bit 0 in segment 0");
    check_near(doubled[128] / ps, 264, 1e-9, "a segment's end stays as simulated");
    check_near((doubled[513] - doubled[512]) / ps, 1.0, 1e-9, "a doubled bit 0 in segment 4");
    check_near((doubled[3] - doubled[2]) / ps, 1.0, 1e-9, "a doubled bit 0 above bit 1");

    // a step that falls at the major carry is kept
    auto fall = line;
    for (auto& entry : fall)
        if (entry.first >= 512)
            entry.second -= 1.0 * ps;
    const auto fallen = bench::build_dtc_curve(fall);
    check(fallen[512] < fallen[511], "a simulated fall at 511 to 512 stays in the built curve");

    auto missing = line;
    missing.erase(384);
    check_throws([&] { bench::build_dtc_curve(missing); }, "a missing segment end fails");
    auto flat = line;
    for (auto& entry : flat)
        entry.second = 100 * ps;
    check_throws([&] { bench::build_dtc_curve(flat); }, "bits 0 to 6 with no weight fail");
}

void bad_input()
{
    bench::DtcFigures short_curve;
    short_curve.delay.assign(bench::dtc_codes - 1, 1 * ps);
    check_throws([&] { bench::analyse_dtc(short_curve); }, "a curve one code short fails");

    bench::DtcFigures empty;
    check_throws([&] { bench::analyse_dtc(empty); }, "an empty curve fails");

    check_throws([] { curve([](int c) { return c == 400 ? std::numeric_limits<double>::quiet_NaN() : c * ps; }); },
                 "a curve with a missing delay fails");
    check_throws([] { curve([](int c) { return c == 9 ? std::numeric_limits<double>::infinity() : c * ps; }); },
                 "a curve with an infinite delay fails");
    check_throws([] { curve([](int c) { return -0.5 * ps * c; }); }, "a falling curve fails");
}

}

int main()
{
    straight_lines();
    steps();
    bows();
    built_curves();
    bad_input();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
