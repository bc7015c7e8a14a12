#include "dco.hpp"
#include "ilfd.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <future>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>

namespace bench {

namespace {

constexpr double nominal_step_codes = 180.0;
constexpr int all_codes = 31 * 180 + 255;
// the ilfd and the band lines take up to 250 ps to settle after a band step: at ss, four
// periods counted from 100 ps read up to 450 ppm off (124 ppm rms over the bands) and from
// 250 ps up to 110 ppm (21 ppm rms). the fine deck's steps are small, and its windows read
// the same from 100 and 300 ps
constexpr double band_settle = 250e-12;
constexpr double fine_settle = 100e-12;
constexpr double start_time = 300e-12;
constexpr double code_edge = 20e-12;
constexpr int band_periods = 4;
constexpr int fine_periods = 10;
constexpr int centre_periods = 4;
// counting starts at most half a period after the settle time, so a window must hold 4.5 or
// 10.5 periods. the rest allows for the guess, which in the band tables at tt, ss and ff missed
// by at most 0.5 %, and a window that still falls short is measured again in a deck of its own.
// the fine deck keeps its longer tail: shifted by the shorter one, its windows fell elsewhere in
// the ilfd's beat and the carry dnl at ff read 0.20 lsb instead of 0.08
constexpr double window_margin = 0.6;
constexpr double fine_margin = 0.75;
constexpr int ilfd_code = 8;
constexpr double max_step = 2e-12;

constexpr double pi = 3.14159265358979323846;

double tail(int periods)
{
    return periods < fine_periods ? window_margin : fine_margin;
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string replace_all(std::string text, const std::string& key, const std::string& value)
{
    for (std::size_t at = text.find(key); at != std::string::npos; at = text.find(key, at + value.size()))
        text.replace(at, key.size(), value);
    return text;
}

std::string deck_template(const Corner& corner, const std::string& name)
{
    std::string text = read_file(corner.root + "/tb/dco/" + name);
    text = replace_all(text, "@header@", corner.header);
    text = replace_all(text, "@netlist@", corner.netlist);
    if (text.find("@dcc_input@") != std::string::npos)
        text = replace_all(text, "@dcc_input@", ilfd::input_stages(corner, "dcc", "in", "dco_dcc_input"));
    return text;
}

std::string load_codes(const Corner& corner)
{
    return code_sources("icode", 4, ilfd_code, corner.vdd);
}

std::string dc_codes(const Corner& corner, int band, int fine)
{
    return code_sources("band", 5, band, corner.vdd) + code_sources("fine", 8, fine, corner.vdd);
}

// one bit of a stepped code, switched at the window starts
std::string stepped_bit(const std::string& net, const std::vector<int>& levels, const std::vector<double>& starts,
                        double vdd)
{
    std::string text = "V" + net + " " + net + "_s 0 pwl(0 " + number(levels.front() * vdd);
    for (std::size_t i = 1; i < levels.size(); ++i) {
        if (levels[i] == levels[i - 1])
            continue;
        text += "\n+ " + number(starts[i] - code_edge / 2) + " " + number(levels[i - 1] * vdd);
        text += " " + number(starts[i] + code_edge / 2) + " " + number(levels[i] * vdd);
    }
    text += ")\nR" + net + " " + net + "_s " + net + " 1k\n";
    return text;
}

// every code gets a window of the settle time and enough periods at its guessed frequency.
// the guesses only size the windows. a window left with too few periods comes back with no
// periods and, where it holds two edges, a rough frequency
std::vector<DcoPoint> sweep_once(const Corner& corner, const std::string& stem, const std::vector<DcoCode>& codes,
                                 const std::vector<double>& guesses, int periods, double settle)
{
    std::vector<double> starts;
    double t = start_time;
    for (double guess : guesses) {
        starts.push_back(t);
        t += settle + (periods + tail(periods)) / guess;
    }
    const double stop = t;

    std::string sources;
    for (int k = 0; k < 5; ++k) {
        std::vector<int> levels;
        for (const auto& code : codes)
            levels.push_back((code.band >> k) & 1);
        sources += stepped_bit("band" + std::to_string(k), levels, starts, corner.vdd);
    }
    for (int k = 0; k < 8; ++k) {
        std::vector<int> levels;
        for (const auto& code : codes)
            levels.push_back((code.fine >> k) & 1);
        sources += stepped_bit("fine" + std::to_string(k), levels, starts, corner.vdd);
    }

    std::string deck = deck_template(corner, "sweep.sp");
    deck = replace_all(deck, "@load_codes@", load_codes(corner));
    deck = replace_all(deck, "@codes@", sources);
    deck = replace_all(deck, "@stop@", number(stop));
    deck = replace_all(deck, "@data@", stem + ".txt");
    simulate(corner, stem, deck, max_step);

    const meas::Waveform wave = waveform(corner, stem + ".txt", stop);
    const auto rises = rising(wave, 0, corner.vdd / 2);
    const auto falls = meas::edge_times(wave.time, wave.signals.at(0), corner.vdd / 2, meas::Edge::falling);
    std::vector<DcoPoint> points;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        const double end = i + 1 < starts.size() ? starts[i + 1] : stop;

        // count from whichever edge comes first after the settle time, so no window waits more
        // than half a period for its first edge
        const meas::Window window{starts[i] + settle, end};
        auto inside = meas::in_window(rises, window);
        const auto falling = meas::in_window(falls, window);
        if (!falling.empty() && (inside.empty() || falling.front() < inside.front()))
            inside = falling;

        DcoPoint point;
        point.band = codes[i].band;
        point.fine = codes[i].fine;
        int count = 0;
        const double period = inside.size() < 5 ? 0.0 : pattern_free_period(inside, &count);
        if (count < periods) {
            if (inside.size() >= 2)
                point.frequency = (inside.size() - 1) / (inside.back() - inside.front());
            points.push_back(point);
            continue;
        }
        const double first = inside[0], last = inside[count];
        point.periods = count;
        point.frequency = 1.0 / period;
        point.power = meas::average_power(wave.time, corner.vdd, wave.signals.at(1), {first, last});
        points.push_back(point);
    }
    return points;
}

// codes that run slower than guessed, as when a bank is miswired, get a second deck of their
// own, each window sized from the rough frequency of its first one, or for the slowest code of
// the dco where it had none
std::vector<DcoPoint> sweep(const Corner& corner, const std::string& stem, const std::vector<DcoCode>& codes,
                            const std::vector<double>& guesses, int periods, double settle, double slowest)
{
    auto points = sweep_once(corner, stem, codes, guesses, periods, settle);
    std::vector<DcoCode> again;
    std::vector<double> again_guesses;
    std::vector<std::size_t> where;
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (points[i].periods >= periods)
            continue;
        again.push_back(codes[i]);
        again_guesses.push_back(points[i].frequency > 0 ? 0.95 * points[i].frequency : slowest);
        where.push_back(i);
    }
    if (again.empty())
        return points;

    std::cout << ("# " + stem + ": " + std::to_string(again.size()) + " windows held fewer than " +
                  std::to_string(periods) + " periods, run again in a deck of their own\n");
    const auto redone = sweep_once(corner, stem + "_again", again, again_guesses, periods, settle);
    for (std::size_t k = 0; k < redone.size(); ++k) {
        if (redone[k].periods < periods)
            throw Failure(stem + "_again: band " + std::to_string(again[k].band) + " fine " +
                          std::to_string(again[k].fine) + " still has fewer than " + std::to_string(periods) +
                          " periods in its window");
        points[where[k]] = redone[k];
    }
    return points;
}

// 1/f is close to linear in the number of units that are on
double guess_frequency(double f_low, double f_high, int band, int fine)
{
    const double x = (nominal_step_codes * band + fine) / all_codes;
    return 1.0 / ((1 - x) / f_low + x / f_high);
}

double interpolate_period(const DcoPoint& low, const DcoPoint& high, double fine)
{
    const double x = (fine - low.fine) / (high.fine - low.fine);
    return (1 - x) / low.frequency + x / high.frequency;
}

// trapezoids over samples sorted by phase, closed around the period
double periodic_mean(std::vector<std::pair<double, double>> samples)
{
    if (samples.size() < 2)
        throw Failure("a periodic mean needs at least two samples");
    std::sort(samples.begin(), samples.end());
    double sum = 0.0;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        const auto& a = samples[i];
        const auto& b = samples[(i + 1) % samples.size()];
        double width = b.first - a.first;
        if (i + 1 == samples.size())
            width += 1.0;
        sum += 0.5 * (a.second + b.second) * width;
    }
    return sum;
}

}

double pattern_free_period(const std::vector<double>& edges, int* periods)
{
    if (edges.size() < 5)
        throw Failure("a period free of the load pattern needs at least five edges");
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] > edges[i - 1]))
            throw Failure("edges out of order at edge " + std::to_string(i));
    const int starts = (static_cast<int>(edges.size()) - 3) / 2 * 2;
    double sum = 0.0;
    for (int k = 0; k < starts; ++k)
        sum += edges[k + 3] - edges[k];
    if (periods)
        *periods = starts + 2;
    return sum / (3.0 * starts);
}

double overlap_percent(const std::vector<DcoPoint>& bands, int* worst_band)
{
    if (bands.size() != 2 * dco_bands)
        throw Failure("the band table needs every band at fine 0 and 255");
    double worst = 1e9;
    for (int b = 0; b + 1 < dco_bands; ++b) {
        const DcoPoint& low = bands[2 * b];
        const DcoPoint& top = bands[2 * b + 1];
        const DcoPoint& next = bands[2 * b + 2];
        if (low.band != b || low.fine != 0 || top.band != b || top.fine != 255 || next.band != b + 1 || next.fine != 0)
            throw Failure("the band table is out of order at band " + std::to_string(b));
        const double step = next.frequency - low.frequency;
        if (step == 0.0)
            throw Miss("bands " + std::to_string(b) + " and " + std::to_string(b + 1) + " start at the same frequency");
        // a band that starts below its predecessor gives a negative overlap
        const double overlap = 100.0 * (top.frequency - next.frequency) / step;
        if (overlap < worst) {
            worst = overlap;
            if (worst_band)
                *worst_band = b;
        }
    }
    return worst;
}

int pick_band(const std::vector<DcoPoint>& bands, double target, int* fine)
{
    int best = -1;
    double best_code = 0.0;
    for (std::size_t i = 0; i + 1 < bands.size(); i += 2) {
        const DcoPoint& low = bands[i];
        const DcoPoint& high = bands[i + 1];
        if (!(target >= low.frequency && target <= high.frequency))
            continue;
        const double code = low.fine + (high.fine - low.fine) * (1 / low.frequency - 1 / target) /
                                           (1 / low.frequency - 1 / high.frequency);
        if (best < 0 || std::fabs(code - 127.5) < std::fabs(best_code - 127.5)) {
            best = low.band;
            best_code = code;
        }
    }
    if (best < 0)
        throw Miss("no band holds " + number(target / 1e9) + " GHz");
    if (fine)
        *fine = std::clamp(static_cast<int>(std::lround(best_code)), 0, 255);
    return best;
}

FineAnalysis analyse_fine(const std::vector<int>& codes, const std::vector<double>& periods)
{
    if (codes.size() != periods.size())
        throw Failure("fine codes and periods differ in length");
    std::map<int, double> period;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (!(periods[i] > 0) || !std::isfinite(periods[i]))
            throw Failure("fine code " + std::to_string(codes[i]) + " has no valid period");
        period[codes[i]] = periods[i];
    }
    auto at = [&](int code) {
        auto found = period.find(code);
        if (found == period.end())
            throw Failure("fine code " + std::to_string(code) + " was not measured");
        return found->second;
    };

    FineAnalysis result;
    result.lsb_period = (at(0) - at(255)) / 255.0;
    if (!(result.lsb_period > 0))
        throw Miss("the fine code does not raise the frequency");

    // carries: 2^k - 1 to 2^k, which under superposition of the lines is the step of every
    // code with k trailing ones
    for (int k = 0; k < 8; ++k) {
        const int high = 1 << k;
        const double step = (at(high - 1) - at(high)) / result.lsb_period;
        result.dnl_lsb = std::max(result.dnl_lsb, std::fabs(step - 1.0));
    }

    // table: one weight a bit plus a square term for the ring's own curvature, fitted by least squares
    const int unknowns = 10;
    auto basis = [&](int code) {
        std::vector<double> row(unknowns, 0.0);
        row[0] = 1.0;
        for (int k = 0; k < 8; ++k)
            row[1 + k] = (code >> k) & 1;
        row[9] = (code / 255.0) * (code / 255.0);
        return row;
    };
    if (period.size() < static_cast<std::size_t>(unknowns))
        throw Failure("the fine table needs at least " + std::to_string(unknowns) + " measured codes");
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns + 1, 0.0));
    for (const auto& [code, value] : period) {
        const auto row = basis(code);
        const double scaled = (value - at(0)) / result.lsb_period;
        for (int i = 0; i < unknowns; ++i) {
            for (int j = 0; j < unknowns; ++j)
                normal[i][j] += row[i] * row[j];
            normal[i][unknowns] += row[i] * scaled;
        }
    }
    for (int i = 0; i < unknowns; ++i) {
        int pivot = i;
        for (int r = i + 1; r < unknowns; ++r)
            if (std::fabs(normal[r][i]) > std::fabs(normal[pivot][i]))
                pivot = r;
        std::swap(normal[i], normal[pivot]);
        if (std::fabs(normal[i][i]) < 1e-12)
            throw Failure("the fine codes measured do not fix every bit's weight");
        for (int r = 0; r < unknowns; ++r) {
            if (r == i)
                continue;
            const double factor = normal[r][i] / normal[i][i];
            for (int c = i; c <= unknowns; ++c)
                normal[r][c] -= factor * normal[i][c];
        }
    }
    auto predicted = [&](int code) {
        const auto row = basis(code);
        double value = 0.0;
        for (int i = 0; i < unknowns; ++i)
            value += row[i] * normal[i][unknowns] / normal[i][i];
        return at(0) + value * result.lsb_period;
    };
    for (const auto& [code, value] : period)
        result.table_fit_lsb =
            std::max(result.table_fit_lsb, std::fabs(predicted(code) - value) / result.lsb_period);
    for (int code = 0; code < dco_fine_codes; ++code)
        result.table.push_back(1.0 / predicted(code));
    return result;
}

// every unit is on at code 0 and off at the top code, however the banks are wired
DcoEnds measure_dco_ends(const Corner& corner)
{
    const auto ends = sweep(corner, "dco_ends", {{0, 0}, {31, 255}}, {3e9, 7e9}, band_periods, fine_settle, 2e9);
    return {ends[0].frequency, ends[1].frequency};
}

DcoBands measure_dco_bands(const Corner& corner, int decks)
{
    return measure_dco_bands(corner, measure_dco_ends(corner), decks);
}

DcoBands measure_dco_bands(const Corner& corner, const DcoEnds& ends, int decks)
{
    if (decks != 1 && decks != 2)
        throw Failure("the band table runs in one deck or two, not " + std::to_string(decks));
    const auto start = std::chrono::steady_clock::now();
    DcoBands result;
    const double f_low = ends.low;
    const double f_high = ends.high;

    // with two decks, side by side and split where the guessed run times are equal
    std::vector<double> band_time(dco_bands, 0.0);
    double total = 0.0;
    for (int b = 0; b < dco_bands; ++b) {
        for (int fine : {0, 255})
            band_time[b] +=
                band_settle + (band_periods + tail(band_periods)) / guess_frequency(f_low, f_high, b, fine);
        total += band_time[b];
    }
    int split = 1;
    for (double sum = band_time[0]; split < dco_bands - 1 && sum + band_time[split] <= total / 2; ++split)
        sum += band_time[split];

    auto part = [&](int first_band, int end_band, const std::string& stem) {
        std::vector<DcoCode> codes;
        std::vector<double> guesses;
        for (int b = first_band; b < end_band; ++b)
            for (int fine : {0, 255}) {
                codes.push_back({b, fine});
                guesses.push_back(guess_frequency(f_low, f_high, b, fine));
            }
        return sweep(corner, stem, codes, guesses, band_periods, band_settle, f_low);
    };
    if (decks == 1) {
        result.points = part(0, dco_bands, "dco_bands");
    } else {
        auto low = std::async(std::launch::async, part, 0, split, "dco_bands_low");
        auto high = std::async(std::launch::async, part, split, dco_bands, "dco_bands_high");
        result.points = low.get();
        for (const auto& point : high.get())
            result.points.push_back(point);
    }

    result.f_min = result.f_max = result.points.front().frequency;
    for (const auto& point : result.points) {
        result.f_min = std::min(result.f_min, point.frequency);
        result.f_max = std::max(result.f_max, point.frequency);
    }
    result.overlap_pct = overlap_percent(result.points, &result.overlap_band);
    result.seconds = seconds_since(start);
    return result;
}

std::vector<DcoPoint> measure_dco_centres(const Corner& corner, int fine)
{
    const auto [f_low, f_high] = measure_dco_ends(corner);
    std::vector<DcoCode> codes;
    std::vector<double> guesses;
    for (int b = 0; b < dco_bands; ++b) {
        codes.push_back({b, fine});
        guesses.push_back(guess_frequency(f_low, f_high, b, fine));
    }
    return sweep(corner, "dco_centres", codes, guesses, centre_periods, band_settle, f_low);
}

DcoFine measure_dco_fine(const Corner& corner, const DcoBands& bands, double target)
{
    const auto start = std::chrono::steady_clock::now();
    DcoFine result;
    result.target = target;
    result.band = pick_band(bands.points, target, &result.fine);
    const DcoPoint& low = bands.points[2 * result.band];
    const DcoPoint& high = bands.points[2 * result.band + 1];

    // 0, every bit alone, every carry and full code
    std::vector<int> fine_codes{255};
    for (int k = 0; k < 8; ++k) {
        fine_codes.push_back((1 << k) - 1);
        fine_codes.push_back(1 << k);
    }
    std::sort(fine_codes.begin(), fine_codes.end());
    fine_codes.erase(std::unique(fine_codes.begin(), fine_codes.end()), fine_codes.end());

    std::vector<DcoCode> codes;
    std::vector<double> guesses;
    for (int code : fine_codes) {
        codes.push_back({result.band, code});
        guesses.push_back(1.0 / interpolate_period(low, high, code));
    }
    codes.push_back({result.band, result.fine});
    guesses.push_back(1.0 / interpolate_period(low, high, result.fine));
    // the neighbouring band gives W against this band's own fine step
    const int neighbour = result.band + 1 < dco_bands ? result.band + 1 : result.band - 1;
    codes.push_back({neighbour, 0});
    guesses.push_back(bands.points[2 * neighbour].frequency);

    // two decks side by side
    const std::size_t half = codes.size() / 2;
    auto first = std::async(std::launch::async, [&] {
        return sweep(corner, "dco_fine_a", {codes.begin(), codes.begin() + half},
                     {guesses.begin(), guesses.begin() + half}, fine_periods, fine_settle, bands.f_min);
    });
    auto second = std::async(std::launch::async, [&] {
        return sweep(corner, "dco_fine_b", {codes.begin() + half, codes.end()}, {guesses.begin() + half, guesses.end()},
                     fine_periods, fine_settle, bands.f_min);
    });
    auto points = first.get();
    for (const auto& point : second.get())
        points.push_back(point);
    std::vector<int> measured;
    std::vector<double> periods;
    for (std::size_t i = 0; i <= fine_codes.size(); ++i) {
        result.points.push_back(points[i]);
        measured.push_back(points[i].fine);
        periods.push_back(1.0 / points[i].frequency);
    }
    result.at_target = points[fine_codes.size()];
    const DcoPoint& other = points[fine_codes.size() + 1];

    const FineAnalysis fine = analyse_fine(measured, periods);
    result.table = fine.table;
    result.dnl_lsb = fine.dnl_lsb;
    result.table_fit_lsb = fine.table_fit_lsb;
    result.kfine = target * target * fine.lsb_period;
    const double band_period = 1.0 / result.points.front().frequency;
    const double other_period = 1.0 / other.frequency;
    result.band_step_codes = (neighbour > result.band ? band_period - other_period : other_period - band_period) /
                             fine.lsb_period;
    result.seconds = seconds_since(start);
    return result;
}

DcoFineSweep measure_dco_fine_all(const Corner& corner, const DcoBands& bands, const DcoFine& fine)
{
    const auto start = std::chrono::steady_clock::now();
    const DcoPoint& low = bands.points[2 * fine.band];
    const DcoPoint& high = bands.points[2 * fine.band + 1];
    auto part = [&](int first, int end, const std::string& stem) {
        std::vector<DcoCode> codes;
        std::vector<double> guesses;
        for (int code = first; code < end; ++code) {
            codes.push_back({fine.band, code});
            guesses.push_back(1.0 / interpolate_period(low, high, code));
        }
        return sweep(corner, stem, codes, guesses, fine_periods, fine_settle, bands.f_min);
    };
    auto first = std::async(std::launch::async, part, 0, dco_fine_codes / 2, "dco_all_fine_a");
    auto second = std::async(std::launch::async, part, dco_fine_codes / 2, dco_fine_codes, "dco_all_fine_b");
    DcoFineSweep result;
    result.points = first.get();
    for (const auto& point : second.get())
        result.points.push_back(point);

    const double lsb = (1 / result.points.front().frequency - 1 / result.points.back().frequency) / 255.0;
    for (int code = 1; code < dco_fine_codes; ++code) {
        const double step = (1 / result.points[code - 1].frequency - 1 / result.points[code].frequency) / lsb;
        if (std::fabs(step - 1.0) > result.dnl_lsb) {
            result.dnl_lsb = std::fabs(step - 1.0);
            result.dnl_code = code;
        }
    }
    for (int code = 0; code < dco_fine_codes; ++code)
        result.table_miss_lsb = std::max(
            result.table_miss_lsb, std::fabs(1 / result.points[code].frequency - 1 / fine.table.at(code)) / lsb);
    result.seconds = seconds_since(start);
    return result;
}

DeckWork deck_work(const std::vector<std::string>& folders, std::filesystem::file_time_type since)
{
    namespace fs = std::filesystem;
    DeckWork work;
    for (const auto& folder : folders) {
        for (const auto& entry : fs::directory_iterator(folder)) {
            if (!entry.is_regular_file() || entry.path().extension() != ".log" || entry.last_write_time() < since)
                continue;
            std::istringstream lines(read_file(entry.path().string()));
            long points = -1, iterations = -1;
            for (std::string line; std::getline(lines, line);) {
                const auto equals = line.find(" = ");
                if (equals == std::string::npos)
                    continue;
                const std::string key = line.substr(0, equals);
                if (key == "Transient timepoints")
                    points = std::stol(line.substr(equals + 3));
                else if (key == "Total iterations")
                    iterations = std::stol(line.substr(equals + 3));
            }
            if (iterations < 0)
                continue;
            ++work.decks;
            work.points += std::max(points, 0L);
            work.iterations += iterations;
        }
    }
    return work;
}

DcoTable measure_dco(const Corner& corner, double target)
{
    DcoTable table;
    table.bands = measure_dco_bands(corner);
    table.fine = measure_dco_fine(corner, table.bands, target);
    return table;
}

// noise

namespace {

constexpr int isf_phases = 12;
constexpr int ring_nodes = 3;
constexpr int kick_spacing = 3;
constexpr double kick_charge = 1e-15;
constexpr double kick_width = 2e-12;
constexpr double kick_start = 1.0e-9;

struct RingDevice {
    const char* name;
    int node;
};

// the devices that drive each ring node; the drivers, the buffer and the units add no
// low-frequency current to a held ring node
constexpr RingDevice ring_devices[] = {
    {"nnand_pr", 0}, {"nnand_pe", 0}, {"nnand_nr", 0}, {"nnand_ne", 0},
    {"ninv2_p", 1},  {"ninv2_n", 1},  {"ninv3_p", 2},  {"ninv3_n", 2},
};

constexpr double flicker_frequency = 1e6;
constexpr double hold_tolerance = 1e-6;

// the noise analysis keeps no operating point, so the deck runs the same op just before it
// and writes how far each ring node sits from its hold
void check_holds(const Corner& corner, const std::string& file, int first, int count)
{
    std::istringstream lines(read_file(corner.dir + "/" + file));
    std::vector<bool> seen(count, false);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string key;
        int point = -1;
        if (!(words >> key))
            continue;
        if (key != "held" || !(words >> point) || point < first || point >= first + count)
            throw Failure(file + ": unreadable line '" + line + "'");
        for (int node = 0; node < ring_nodes; ++node) {
            double offset = 0.0;
            if (!(words >> offset))
                throw Failure(file + ": unreadable line '" + line + "'");
            if (!(std::fabs(offset) <= hold_tolerance))
                throw Failure(file + ": bias point " + std::to_string(point) + " left ring node " +
                              std::to_string(node + 1) + " " + number(offset) + " V off its hold");
        }
        seen[point - first] = true;
    }
    for (int i = 0; i < count; ++i)
        if (!seen[i])
            throw Failure(file + ": bias point " + std::to_string(first + i) + " has no hold check");
}

}

double DcoNoise::dbc(double offset) const
{
    return 10.0 * std::log10(thermal / (offset * offset) + flicker / (offset * offset * offset));
}

std::vector<double> kick_steps(const std::vector<double>& kicked, const std::vector<double>& reference,
                               const std::vector<double>& kick_times, double period)
{
    if (kicked.empty() || reference.empty() || kick_times.empty())
        throw Failure("kick steps need edges of both runs and the kick times");
    std::vector<double> offsets;
    double before = 0.0;
    int count_before = 0;
    std::vector<double> sums(kick_times.size(), 0.0);
    std::vector<int> counts(kick_times.size(), 0);
    for (double edge : kicked) {
        auto nearest = std::lower_bound(reference.begin(), reference.end(), edge);
        double best = 1e9;
        if (nearest != reference.end())
            best = *nearest - edge;
        if (nearest != reference.begin() && std::fabs(edge - *(nearest - 1)) < std::fabs(best))
            best = *(nearest - 1) - edge;
        if (std::fabs(best) > period / 4)
            continue;
        const double shift = -best;
        if (edge < kick_times.front()) {
            before += shift;
            ++count_before;
            continue;
        }
        // an edge counts for the latest kick at least 1.2 periods before it
        for (std::size_t i = kick_times.size(); i-- > 0;) {
            if (edge >= kick_times[i] + 1.2 * period) {
                if (i + 1 == kick_times.size() || edge < kick_times[i + 1]) {
                    sums[i] += shift;
                    ++counts[i];
                }
                break;
            }
            if (edge >= kick_times[i])
                break;
        }
    }
    double previous = count_before ? before / count_before : 0.0;
    std::vector<double> steps;
    for (std::size_t i = 0; i < kick_times.size(); ++i) {
        if (counts[i] == 0)
            throw Failure("kick " + std::to_string(i) + " has no settled edge before the next kick");
        const double level = sums[i] / counts[i];
        steps.push_back(level - previous);
        previous = level;
    }
    return steps;
}

DcoNoise measure_dco_noise(const Corner& corner, const DcoFine& fine)
{
    const auto start = std::chrono::steady_clock::now();
    DcoNoise result;
    if (fine.band < 0 || !(fine.at_target.frequency > 0))
        throw Failure("the noise estimate needs the code of the target");
    const double period = 1.0 / fine.at_target.frequency;
    result.carrier = fine.at_target.frequency;

    // kicks: node, phase and sign alternate so the accumulated shift stays small
    const int kicks = isf_phases * ring_nodes;
    std::vector<double> kick_times;
    std::vector<int> kick_nodes;
    std::vector<double> kick_charges;
    std::vector<std::string> pulses(ring_nodes);
    for (int i = 0; i < kicks; ++i) {
        const int node = i % ring_nodes;
        const double phase = static_cast<double>(i / ring_nodes) / isf_phases;
        const double time = kick_start + (i * kick_spacing + phase) * period;
        const double charge = (i % 2 ? -1.0 : 1.0) * kick_charge;
        const double peak = 2 * charge / kick_width;
        kick_times.push_back(time);
        kick_nodes.push_back(node);
        kick_charges.push_back(charge);
        pulses[node] += "\n+ " + number(time) + " 0 " + number(time + kick_width / 2) + " " + number(peak) + " " +
                        number(time + kick_width) + " 0";
    }
    const double stop = kick_start + (kicks * kick_spacing + 2) * period;
    std::string kick_sources;
    for (int node = 0; node < ring_nodes; ++node)
        kick_sources += "Ikick" + std::to_string(node + 1) + " 0 xdco.ring" + std::to_string(node + 1) +
                        " pwl(0 0" + pulses[node] + ")\n";

    auto run = [&](const std::string& stem, const std::string& kick_text) {
        std::string deck = deck_template(corner, "isf.sp");
        deck = replace_all(deck, "@load_codes@", load_codes(corner));
        deck = replace_all(deck, "@codes@", dc_codes(corner, fine.band, fine.fine));
        deck = replace_all(deck, "@kicks@", kick_text);
        deck = replace_all(deck, "@stop@", number(stop));
        deck = replace_all(deck, "@data@", stem + ".txt");
        simulate(corner, stem, deck, max_step);
        return waveform(corner, stem + ".txt", stop);
    };
    auto kicked_run = std::async(std::launch::async, run, "dco_isf_kicked", kick_sources);
    auto reference_run = std::async(std::launch::async, run, "dco_isf_reference", std::string("* none"));
    const meas::Waveform kicked = kicked_run.get();
    const meas::Waveform reference = reference_run.get();

    const auto reference_edges = rising(reference, 0, corner.vdd / 2);
    const auto steps = kick_steps(rising(kicked, 0, corner.vdd / 2), reference_edges, kick_times, period);

    // phase of each kick after the reference run's rising output edge, and the ring's bias there.
    // the bias points go to two decks side by side
    std::vector<std::string> points(2);
    std::string vectors;
    for (const auto& device : ring_devices)
        vectors += std::string(" onoise_n.xdco.") + device.name + " onoise_n.xdco." + device.name + "_1overf";
    for (int i = 0; i < kicks; ++i) {
        auto after = std::upper_bound(reference_edges.begin(), reference_edges.end(), kick_times[i]);
        if (after == reference_edges.begin())
            throw Failure("kick " + std::to_string(i) + " comes before the first output edge");
        const double phase = (kick_times[i] - *(after - 1)) / period;
        result.isf_phase.push_back(phase - std::floor(phase));
        result.isf_node.push_back(kick_nodes[i]);
        result.isf.push_back(-2 * pi * steps[i] / period / kick_charges[i]);
        const int part = 2 * i / kicks;
        const int analysis = i - part * kicks / 2;
        for (int node = 0; node < ring_nodes; ++node)
            points[part] += "alter vhold" + std::to_string(node + 1) + " dc = " +
                            number(interpolate(reference.time, reference.signals.at(node + 1), kick_times[i])) + "\n";
        points[part] += "op\n";
        for (int node = 1; node <= ring_nodes; ++node)
            points[part] += "let held" + std::to_string(node) + " = v(xdco.ring" + std::to_string(node) + ") - v(hold" +
                            std::to_string(node) + ")\n";
        points[part] += "echo held " + std::to_string(i) + " $&held1 $&held2 $&held3 >> @holds@\n";
        // each analysis makes a spectrum plot and a summary plot, and leaves the summary current.
        // only 1 MHz and 1 GHz are read
        points[part] += "noise v(sense) Ven lin 2 1e6 1e9 1\nsetplot noise" + std::to_string(2 * analysis + 1) + "\n";
        points[part] += "wrdata dco_noise_" + std::to_string(i) + ".txt" + vectors + "\n";
    }
    result.kicks = kicks;

    auto noise_deck = [&](int part, const std::string& stem) {
        std::string deck = deck_template(corner, "noise.sp");
        deck = replace_all(deck, "@codes@", dc_codes(corner, fine.band, fine.fine));
        const std::string holds = stem + "_holds.txt";
        std::remove((corner.dir + "/" + holds).c_str());
        deck = replace_all(deck, "@points@", replace_all(points[part], "@holds@", holds));
        // no transient here: a step too small in the log is the transient op after a failed
        // op, which a shorter step cannot help, so the deck is not run again
        simulate(corner, stem, deck, 0.0);
        check_holds(corner, holds, part * kicks / 2, kicks / 2);
    };
    auto first_half = std::async(std::launch::async, noise_deck, 0, "dco_noise_a");
    auto second_half = std::async(std::launch::async, noise_deck, 1, "dco_noise_b");
    first_half.get();
    second_half.get();

    // white part from the top of the sweep, flicker from its own term at 1 MHz
    std::vector<std::vector<std::pair<double, double>>> white(ring_nodes);
    std::vector<std::vector<std::pair<double, double>>> flicker(std::size(ring_devices));
    for (int i = 0; i < kicks; ++i) {
        const meas::Waveform spectrum =
            meas::read_waveform(corner.dir + "/dco_noise_" + std::to_string(i) + ".txt", meas::Layout::pairs);
        if (spectrum.time.size() < 2 || spectrum.signals.size() != 2 * std::size(ring_devices) ||
            std::fabs(spectrum.time.front() - flicker_frequency) > 1.0)
            throw Failure("dco_noise_" + std::to_string(i) + ".txt does not hold the ring devices' noise");
        const int node = kick_nodes[i];
        const double h = result.isf[i];
        double white_sum = 0.0;
        for (std::size_t d = 0; d < std::size(ring_devices); ++d) {
            const double total_top = spectrum.signals[2 * d].back();
            const double flicker_top = spectrum.signals[2 * d + 1].back();
            const double flicker_low = spectrum.signals[2 * d + 1].front();
            if (ring_devices[d].node == node) {
                white_sum += std::max(0.0, total_top * total_top - flicker_top * flicker_top);
                flicker[d].push_back({result.isf_phase[i], h * flicker_low * std::sqrt(flicker_frequency)});
            }
        }
        white[node].push_back({result.isf_phase[i], h * h * white_sum});
    }

    // L(f) = mean(h^2 S) / (2 (2 pi f)^2) for white sources, and (mean(h sqrt(K)))^2 / (2 f (2 pi f)^2)
    // for each flicker source, whose noise is one process modulated over the cycle
    for (int node = 0; node < ring_nodes; ++node)
        result.thermal += periodic_mean(white[node]) / (2 * 4 * pi * pi);
    for (const auto& samples : flicker) {
        const double g = periodic_mean(samples);
        result.flicker += g * g / (2 * 4 * pi * pi);
    }
    result.corner_frequency = result.flicker / result.thermal;
    result.seconds = seconds_since(start);
    return result;
}

}
