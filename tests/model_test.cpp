#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <random>
#include <sstream>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double f_ref = model::reference_frequency;

int passed = 0;
int failed = 0;
std::string cases = "tests/cases/model";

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
    detail.precision(10);
    detail << "got " << got << ", want " << want << " within " << tolerance;
    check(std::fabs(got - want) <= tolerance, name, detail.str());
}

void throws(const std::function<void()>& body, const std::string& name, const std::string& fragment = "")
{
    try {
        body();
    } catch (const model::Error& error) {
        const std::string message = error.what();
        check(message.find(fragment) != std::string::npos, name, "message '" + message + "'");
        return;
    } catch (const std::exception& error) {
        check(false, name, std::string("wrong exception: ") + error.what());
        return;
    }
    check(false, name, "no error raised");
}

std::vector<double> tone(double amplitude, double frequency, std::size_t count, double phase = 0.3)
{
    std::vector<double> x(count);
    for (std::size_t k = 0; k < count; ++k)
        x[k] = amplitude * std::sin(2 * pi * frequency * k / f_ref + phase);
    return x;
}

// noise integration

void test_jitter()
{
    const std::size_t count = 1 << 18, segment = 1 << 16;
    near(model::rms_jitter(tone(2e-12, 1e6, count), f_ref, 10e3, 125e6, segment) / 1e-12, std::sqrt(2.0), 0.01,
         "1 MHz tone of 2 ps reads 1.414 ps rms");

    auto two = tone(2e-12, 1e6, count);
    const auto high = tone(1e-12, 100e6, count, 1.1);
    for (std::size_t k = 0; k < count; ++k)
        two[k] += high[k];
    near(model::rms_jitter(two, f_ref, 10e3, 125e6, segment) / 1e-12, std::sqrt(2.5), 0.015,
         "tones at 1 and 100 MHz add in power");
    near(model::rms_jitter(two, f_ref, 10e3, 50e6, segment) / 1e-12, std::sqrt(2.0), 0.015,
         "a band to 50 MHz leaves the 100 MHz tone out");
    check(model::rms_jitter(tone(2e-12, 2e3, count), f_ref, 10e3, 125e6, segment) < 0.05e-12,
          "a 2 kHz tone lies below the 10 kHz edge");

    std::mt19937_64 generator(5);
    std::normal_distribution<double> normal(0.0, 1e-12);
    std::vector<double> white(count);
    for (auto& x : white)
        x = normal(generator);
    near(model::rms_jitter(white, f_ref, 10e3, 125e6, segment) / 1e-12, 1.0, 0.02, "white noise of 1 ps reads 1 ps");
    near(model::rms_jitter(white, f_ref, 10e3, 62.5e6, segment) / 1e-12, std::sqrt(0.5), 0.02,
         "half the band holds half the power of white noise");

    const auto shaped = model::shaped_noise([](double) { return 2e-24 / f_ref; }, f_ref, count, 9);
    near(model::rms_jitter(shaped, f_ref, 10e3, 125e6, segment) / 1e-12, 1.0, 0.02,
         "shaped noise of flat density 2 sigma^2 / f_ref reads sigma");
    const auto walk = model::shaped_noise([](double f) { return 1e-12 / (f * f); }, f_ref, count, 11);
    const auto spectrum = model::welch(walk, f_ref, segment);
    const double at_1mhz = model::integrate(spectrum, 0.9e6, 1.1e6) / 0.2e6;
    near(10 * std::log10(at_1mhz / 1e-24), 0.0, 1.0, "1/f^2 noise reads its density at 1 MHz within 1 dB");

    throws([&] { model::welch(std::vector<double>(1000, 0.0), f_ref, segment); }, "fewer samples than a segment",
           "fewer samples");
    auto broken = tone(1e-12, 1e6, segment);
    broken[17] = std::nan("");
    throws([&] { model::welch(broken, f_ref, segment); }, "a NaN sample fails", "not finite");
    throws([&] { model::rms_jitter(tone(1e-12, 1e6, segment), f_ref, 10e3, 200e6, segment); },
           "a band past Nyquist fails", "past the spectrum");
    throws([&] { model::welch(tone(1e-12, 1e6, segment), f_ref, 1000); }, "a segment that is no power of two fails",
           "power of two");
}

// discrete tones against the noise floor

void test_tone()
{
    const std::size_t count = 1 << 18;
    const double bin = f_ref / count;
    std::mt19937_64 generator(7);
    std::normal_distribution<double> normal(0.0, 1e-12);
    std::vector<double> white(count);
    for (auto& x : white)
        x = normal(generator);

    near(model::tone_dbc(0.5e-24, 8e9), 20 * std::log10(pi * 8e-3), 1e-9,
         "a 1 ps peak tone at 8 GHz reads 20 log10(pi f t) dBc");

    // 0.3 ps peak, 35 dB above the floor of 1 ps white noise in a 954 Hz bin. the noise in
    // the lobe moves the power by about 0.1 dB rms
    for (double offset : {0.0, 0.5, 0.27}) {
        const double f = (1294 + offset) * bin;
        auto record = tone(0.3e-12, f, count);
        for (std::size_t k = 0; k < count; ++k)
            record[k] += white[k];
        const auto found = model::largest_tone(model::periodogram(record, f_ref), 10e3, 125e6);
        const std::string label = " of a tone " + std::to_string(offset).substr(0, 4) + " bin off the grid";
        check(found.found, "the tone is found" + label);
        near(found.frequency / bin, 1294 + offset, 0.1, "frequency within a tenth of a bin" + label);
        near(10 * std::log10(found.power / 4.5e-26), 0.0, 0.3, "power within 0.3 dB" + label);
        near(10 * std::log10(found.floor_density / (2e-24 / f_ref)), 0.0, 1.0, "floor within 1 dB" + label);
        near(10 * std::log10(found.bound / 4.5e-26), 0.0, 0.3, "bound of a tone far above the floor is its power" + label);
    }

    const auto alone = model::largest_tone(model::periodogram(white, f_ref), 10e3, 125e6);
    check(!alone.found, "white noise alone holds no tone");

    // the bound of noise alone is a lobe of floor, 11 bins, times the spread of its largest peak
    const double lobe = 2e-24 / f_ref * (2 * model::tone_lobe_bins + 1) * bin;
    check(alone.bound > lobe && alone.bound < 10 * lobe, "bound of white noise alone lies 0 to 10 dB above a lobe of floor",
          "bound " + std::to_string(alone.bound / lobe) + " lobes");
    const auto narrow = model::largest_tone(model::periodogram(white, f_ref), 1e6, 2e6);
    check(narrow.bound_frequency >= 1e6 - 6 * bin && narrow.bound_frequency <= 2e6 + 6 * bin,
          "the bound's peak lies in the band");
    auto weak = tone(0.01e-12, 3.3e6, count);
    for (std::size_t k = 0; k < count; ++k)
        weak[k] += white[k];
    check(!model::largest_tone(model::periodogram(weak, f_ref), 10e3, 125e6).found,
          "a tone 5 dB above the floor is not told from it");

    // the larger of two tones, on a floor falling as 1/f^2
    const auto walk = model::shaped_noise([](double f) { return 1e-21 / (f * f); }, f_ref, count, 13);
    auto pair = tone(0.5e-12, 153e3, count);
    const auto second = tone(1e-12, 40e6, count, 0.7);
    for (std::size_t k = 0; k < count; ++k)
        pair[k] += second[k] + walk[k];
    const auto larger = model::largest_tone(model::periodogram(pair, f_ref), 10e3, 125e6);
    near(larger.frequency / 1e6, 40.0, 2 * bin / 1e6, "the larger of two tones is taken");
    near(10 * std::log10(larger.power / 0.5e-24), 0.0, 0.3, "the larger tone's power within 0.3 dB");
    const auto lower = model::largest_tone(model::periodogram(pair, f_ref), 10e3, 1e6);
    near(lower.frequency / 1e3, 153.0, 2 * bin / 1e3, "a band to 1 MHz finds the 153 kHz tone on the 1/f^2 floor");
    near(10 * std::log10(lower.power / 1.25e-25), 0.0, 0.3, "the 153 kHz tone's power within 0.3 dB");
    check(!model::largest_tone(model::periodogram(walk, f_ref), 10e3, 125e6).found,
          "the 1/f^2 floor alone holds no tone, down to its steep low end");

    throws([&] { model::periodogram(std::vector<double>(1000, 0.0), f_ref); }, "a record of no power of two fails",
           "power of two");
    throws([&] { model::largest_tone(model::periodogram(white, f_ref), 1e6, 1e3); }, "an inverted band fails",
           "high above low");
}

// linear loop, fit and response

void test_response()
{
    // 5.73 MHz and 1.19 dB by an independent evaluation of the same L(z)
    const model::LinearLoop loop{0.1, 0.1 * 0.1 / (4 * 1.1 * 1.1)};
    const auto r = model::response(loop);
    near(r.bandwidth / 1e6, 5.727, 0.03, "bandwidth of alpha 0.1, damping 1.1");
    near(r.peaking_db, 1.186, 0.02, "peaking of alpha 0.1, damping 1.1");
    near(model::damping(loop), 1.1, 1e-9, "damping of alpha 0.1");
    const auto doubled = model::response({0.2, loop.beta * 4});
    check(doubled.bandwidth > 1.8 * r.bandwidth, "twice the gain nearly doubles the bandwidth");
    throws([&] { model::response({1.5, 0.5}); }, "an unstable loop fails", "");
    throws([&] { model::response({0.9, 0.2}); }, "a loop past its stability edge fails", "");
    throws([&] { model::response({-0.1, 0.002}); }, "a negative gain fails", "positive");

    // the unit circle's figures without the stability check
    const auto circle = model::unit_circle_response(loop);
    near(circle.bandwidth / 1e6, 5.727, 0.03, "unit-circle bandwidth of alpha 0.1, damping 1.1");
    near(circle.peaking_db, 1.186, 0.02, "unit-circle peaking of alpha 0.1, damping 1.1");
    check(circle.settles, "a stable loop settles");
    check(!model::unit_circle_response({1.5, 0.5}).settles, "an unstable loop does not settle, and gives figures");
    check(!model::unit_circle_response({0.9, 0.2}).settles, "a loop past its stability edge does not settle");
    check(model::unit_circle_response({0.2, loop.beta * 4}).bandwidth > 1.8 * circle.bandwidth,
          "twice the gain nearly doubles the unit-circle bandwidth");
    throws([&] { model::unit_circle_response({0.1, -0.002}); }, "a negative integral gain fails", "positive");

    // a step response starts at minus the step and holds for the cycle of latency
    const auto step = model::linear_step(loop, 30e-12, 6);
    near(step[0] / 1e-12, -30.0, 1e-9, "step starts 30 ps late");
    near(step[1] / 1e-12, -30.0, 1e-9, "one cycle of latency");
    near(step[2] / 1e-12, -30.0 * (1 - loop.alpha - loop.beta), 1e-9, "first correction of alpha plus beta");

    auto response = model::linear_step(loop, 30e-12, 160);
    std::mt19937_64 generator(3);
    std::normal_distribution<double> normal(0.0, 0.5e-12);
    for (auto& e : response)
        e += normal(generator);
    const auto fit = model::fit_step(response, 30e-12);
    near(fit.alpha, loop.alpha, 0.003, "fit recovers alpha");
    near(fit.beta / loop.beta, 1.0, 0.05, "fit recovers beta");
    near(model::response(fit).bandwidth / r.bandwidth, 1.0, 0.02, "fitted bandwidth");

    auto swapped = response;
    for (auto& e : swapped)
        e = -e;
    throws([&] { model::fit_step(swapped, 30e-12); }, "a response of the wrong sign fails", "does not start");
    auto growing = model::linear_step(loop, 30e-12, 160);
    for (std::size_t k = 0; k < growing.size(); ++k)
        growing[k] = -30e-12 * std::pow(1.02, static_cast<double>(k));
    throws([&] { model::fit_step(growing, 30e-12); }, "a growing response fits no loop", "no second-order loop");
    throws([&] { model::fit_step(std::vector<double>(10, -30e-12), 30e-12); }, "a short response fails", "at least");
}

// worst over channels, in both orders

void test_worst()
{
    near(model::worst_bandwidth({5.0, 6.2, 3.9}, 3.5, 6.5), 6.2, 0, "bandwidth nearest its high limit");
    near(model::worst_bandwidth({3.9, 6.2, 5.0}, 3.5, 6.5), 6.2, 0, "bandwidth nearest its high limit, reversed");
    near(model::worst_bandwidth({6.3, 3.6}, 3.5, 6.5), 3.6, 0, "bandwidth nearest its low limit");
    near(model::worst_bandwidth({3.6, 6.3}, 3.5, 6.5), 3.6, 0, "bandwidth nearest its low limit, reversed");
    near(model::worst_bandwidth({7.0, 5.0}, 3.5, 6.5), 7.0, 0, "a bandwidth past its limit is the worst");
    near(model::largest({1.2, 0.4}), 1.2, 0, "largest peaking");
    near(model::largest({0.4, 1.2}), 1.2, 0, "largest peaking, reversed");
    throws([] { model::largest({}); }, "no value to pick", "no value");
    throws([] { model::worst_bandwidth({5.0, std::nan("")}, 3.5, 6.5); }, "a NaN bandwidth fails", "not finite");
}

// lock time

void test_lock()
{
    std::vector<int> flag(400, 0);
    for (int k = 120; k < 400; ++k)
        flag[k] = 1;
    check(model::lock_cycle(flag, 100) == 120, "lock declared at cycle 120");

    std::vector<int> lost(400, 0);
    for (int k = 50; k < 120; ++k)
        lost[k] = 1;
    for (int k = 200; k < 400; ++k)
        lost[k] = 1;
    check(model::lock_cycle(lost, 100) == 200, "a lock lost after 70 cycles does not count");

    std::vector<int> late(400, 0);
    for (int k = 301; k < 400; ++k)
        late[k] = 1;
    check(model::lock_cycle(late, 100) == -1, "99 cycles held is no lock");
    late[300] = 1;
    check(model::lock_cycle(late, 100) == 300, "100 cycles held is a lock");

    std::vector<int> garbled(200, 1);
    garbled[7] = 2;
    throws([&] { model::lock_cycle(garbled, 100); }, "a flag of 2 fails", "other than 0 and 1");
    throws([&] { model::lock_cycle(flag, 0); }, "a hold of zero fails", "at least one");
}

// block figures

void test_blocks()
{
    const auto blocks = model::read_blocks(cases + "/first_cut_tt.txt");
    check(blocks.corner == "tt", "corner read");
    near(model::dco_frequency(blocks, 28, 0) / 1e9, 7.6, 1e-6, "fine table's low end");
    near(model::dco_frequency(blocks, 28, 255) / 1e9, 8.2, 1e-6, "fine table's high end");
    near(model::dco_frequency(blocks, 27, 255) / 1e9, 7.7672, 1e-4, "another band's high end");
    check(model::dco_frequency(blocks, 29, 10) > model::dco_frequency(blocks, 29, 9), "fine code raises frequency");
    near(model::fine_gain(blocks, 28, 160) / 1e6, (8.0431 - 7.8898) * 1e3 / 64, 0.05, "fine gain near 8 GHz");
    near(model::band_of_frequency(blocks, model::dco_frequency(blocks, 20, 128)), 20.0, 1e-3,
         "band of a mid-code frequency");

    // 8.0 GHz lies near fine 170 of band 28, about 2.39 MHz a code, and the TDC step is 6.36 ps
    const auto channel = model::channel_loop(blocks, {256, 64}, 16);
    near(channel.alpha, 2.39e6 / (6.36e-12 * 8e9 * f_ref), 0.01, "loop gain of one fine code a TDC step at 8.0 GHz");
    near(channel.beta / channel.alpha, 0.25, 1e-12, "integral gain in proportion, kp and ki not swapped");
    auto slow = blocks;
    for (auto* table : {&slow.band_fine0, &slow.band_fine255, &slow.table_frequencies})
        for (auto& f : *table)
            f *= 0.5;
    throws([&] { model::channel_loop(slow, {256, 64}, 16); }, "a channel that no band holds fails", "no band holds");
    check(model::ilfd_mode(blocks, 8, 7.5e9) == model::IlfdMode::third, "code 8 divides 7.5 GHz by 3");
    check(model::ilfd_mode(blocks, 8, 5.0e9) == model::IlfdMode::half, "code 8 divides 5.0 GHz by 2");
    check(model::ilfd_mode(blocks, 8, 7.0e9) == model::IlfdMode::free_running, "code 8 runs free at 7.0 GHz");

    // alpha = Kp K_fine / (Delta f f_ref) at 1 code per step
    const auto loop = model::linear_loop(blocks, {256, 8}, 16, 28, 160);
    near(loop.alpha, model::fine_gain(blocks, 28, 160) / (6.36e-12 * 8e9 * f_ref), 1e-9, "alpha at N2 = 16");
    near(loop.beta * 32, loop.alpha, 1e-12, "beta from KI");
    const auto loop10 = model::linear_loop(blocks, {256, 8}, 10, 28, 160);
    near(loop10.alpha / loop.alpha, 16.0 / 10 * 16.0 / 10, 1e-9, "gains scale as 1/N2 and the carrier as N2");

    near(model::dco_noise(blocks, 8e9, 1e6, true, false), 1.585e-9, 0.01e-9, "-88 dBc/Hz at 1 MHz");
    near(model::dco_noise(blocks, 4e9, 1e6, true, false) * 4, 1.585e-9, 0.01e-9, "a carrier half as high, 6 dB lower");
    near(model::dco_noise(blocks, 8e9, 100e3, false, true) / model::dco_noise(blocks, 8e9, 100e3, true, false), 3.0,
         1e-9, "flicker three times thermal at a third of its corner");
    near(10 * std::log10(model::reference_noise(10e3)), -140, 1e-9, "reference at 10 kHz");
    near(10 * std::log10(model::reference_noise(100e3)), -147.5, 1e-9, "reference at 100 kHz");
    near(10 * std::log10(model::reference_noise(5e6)), -155, 1e-9, "reference floor");

    // a carry whose step has the wrong sign is the DCO's own DNL and is kept
    const auto dip = model::read_blocks(cases + "/fine_dip.txt");
    check(model::dco_frequency(dip, 28, 192) < model::dco_frequency(dip, 28, 128), "a dip in the fine table is kept");
    check(model::fine_gain(dip, 28, 160) < 0, "the fine gain inside a dip is negative");

    // edge noise by block; a file from before it was measured reads zero for each block
    check(blocks.refbuf_jitter == 0 && blocks.tdc_jitter == 0 && blocks.ilfd_jitter == 0 && blocks.divider_jitter == 0,
          "a file without the block edge noise reads zero for each block");
    near(blocks.edge_jitter / 1e-12, 0.2, 1e-12, "a file without the block edge noise keeps its sum");
    const auto edges = model::read_blocks(cases + "/edge_blocks.txt");
    near(edges.refbuf_jitter / 1e-12, 0.1, 1e-12, "refbuf edge noise read");
    near(edges.tdc_jitter / 1e-12, 0.1, 1e-12, "tdc edge noise read");
    near(edges.ilfd_jitter / 1e-12, 0.1, 1e-12, "ilfd edge noise read");
    near(edges.divider_jitter / 1e-12, 0.1, 1e-12, "divider edge noise read");
    near(edges.edge_jitter / 1e-12, 0.2, 1e-12, "edge noise sum read");
    std::stringstream written;
    model::write_blocks(edges, written);
    const auto again = model::parse_blocks(written, "written");
    near(again.ilfd_jitter / 1e-12, 0.1, 1e-12, "block edge noise written and read back");
    near(again.edge_jitter / 1e-12, 0.2, 1e-12, "edge noise sum written and read back");

    // dtc curve, read and written back
    near(blocks.dtc_delay.at(0) / 1e-12, 60.0, 1e-6, "dtc delay at code 0");
    near(blocks.dtc_delay.at(1023) / 1e-12, 60.0 + 0.7 * 1023, 1e-4, "dtc delay at code 1023");
    near(blocks.dtc_delay.at(512) - blocks.dtc_delay.at(511), 0.7e-12, 1e-18, "dtc step at the middle carry");
    near(blocks.dtc_noise / 1e-15, 100.0, 1e-9, "dtc noise read");
    std::stringstream curve;
    model::write_blocks(blocks, curve);
    const auto curve_again = model::parse_blocks(curve, "written");
    check(curve_again.dtc_delay == blocks.dtc_delay, "dtc curve written and read back");
    auto cut = blocks;
    cut.dtc_delay.pop_back();
    throws([&] { model::check_blocks(cut); }, "a dtc curve short of one code fails", "needs 1024 codes, has 1023");
    cut.dtc_delay.clear();
    throws([&] { model::check_blocks(cut); }, "blocks without a dtc curve fail", "needs 1024 codes, has 0");
    auto reversed = blocks;
    std::reverse(reversed.dtc_delay.begin(), reversed.dtc_delay.end());
    throws([&] { model::check_blocks(reversed); }, "a dtc curve falling from code 0 fails", "does not rise");
    auto notch = blocks;
    notch.dtc_delay[512] = notch.dtc_delay[510];
    bool kept = true;
    try {
        model::check_blocks(notch);
    } catch (const model::Error&) {
        kept = false;
    }
    check(kept, "a dtc step of the wrong sign inside the curve is the DTC's own DNL and is kept");
    auto loud = blocks;
    loud.dtc_noise = -1e-15;
    throws([&] { model::check_blocks(loud); }, "a negative dtc noise fails", "dtc_noise_s");

    const std::vector<std::pair<std::string, std::string>> broken = {
        {"edge_partial.txt", "needs all four"},
        {"edge_sum.txt", "not the sum in power"},
        {"missing_key.txt", "'tdc_step_s' is missing"},
        {"garbled_number.txt", "is not a number"},
        {"unknown_name.txt", "unknown name"},
        {"short_list.txt", "needs 32 values"},
        {"fine_falling.txt", "does not rise from code 0"},
        {"dtc_missing.txt", "'dtc_delay_s' is missing"},
        {"dtc_short.txt", "'dtc_delay_s' needs 1024 values, has 1000"},
        {"dtc_falling.txt", "DTC curve does not rise from code 0 to code 1023"},
        {"no_equals.txt", "expected 'name = value'"},
        {"empty.txt", "is missing"},
        {"does_not_exist.txt", "cannot read"},
    };
    for (const auto& [file, fragment] : broken)
        throws([&] { model::read_blocks(cases + "/" + file); }, "blocks file " + file + " fails", fragment);
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    const std::vector<std::pair<const char*, void (*)()>> groups = {
        {"jitter", test_jitter}, {"tone", test_tone}, {"response", test_response}, {"worst", test_worst},
        {"lock", test_lock},     {"blocks", test_blocks}};
    for (const auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            check(false, std::string(group.first) + " group stopped", error.what());
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
