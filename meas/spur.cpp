#include "meas.hpp"

#include <fftw3.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <memory>
#include <sstream>

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int minimum_cycles = 8;
constexpr double lowest_dbc = -300.0;

struct FftwFree {
    void operator()(void* pointer) const { fftw_free(pointer); }
};

// half width of the summed lobe in bins, 3 for blackman-harris because an on-bin tone under
// its four cosine terms has nothing beyond the third bin
int lobe_half_width(SpectralWindow window)
{
    return window == SpectralWindow::blackman_harris ? 3 : 2;
}

// blackman-harris (4 term) is the default because its -92 dB sidelobes keep the leakage of an
// off-bin carrier far below sidebands eight or more bins away, where hann leaks near -60 dBc
double window_weight(SpectralWindow window, std::size_t j, std::size_t n)
{
    const double x = 2.0 * pi * static_cast<double>(j) / static_cast<double>(n);
    if (window == SpectralWindow::hann)
        return 0.5 - 0.5 * std::cos(x);
    return 0.35875 - 0.48829 * std::cos(x) + 0.14128 * std::cos(2 * x) - 0.01168 * std::cos(3 * x);
}

double to_dbc(double ratio)
{
    return ratio > 0.0 ? std::max(10.0 * std::log10(ratio), lowest_dbc) : lowest_dbc;
}

// 4x4 normal equations with partial pivoting
std::array<double, 4> solve(std::array<std::array<double, 5>, 4> m)
{
    for (int col = 0; col < 4; ++col) {
        int pivot = col;
        for (int row = col + 1; row < 4; ++row)
            if (std::fabs(m[row][col]) > std::fabs(m[pivot][col]))
                pivot = row;
        if (m[pivot][col] == 0.0)
            throw Error("edge fit is singular");
        std::swap(m[pivot], m[col]);
        for (int row = 0; row < 4; ++row) {
            if (row == col)
                continue;
            const double factor = m[row][col] / m[col][col];
            for (int k = col; k < 5; ++k)
                m[row][k] -= factor * m[col][k];
        }
    }
    std::array<double, 4> x;
    for (int i = 0; i < 4; ++i)
        x[i] = m[i][4] / m[i][i];
    return x;
}

}

Spur spur_from_waveform(const std::vector<double>& time, const std::vector<double>& value,
                        double threshold, Window window, const SpurOptions& options)
{
    if (time.size() != value.size() || time.size() < 2)
        throw Error("spur needs a time and value column of equal length");
    if (!(options.reference_frequency > 0.0) || !std::isfinite(options.reference_frequency))
        throw Error("reference frequency must be positive");
    if (!(options.oversample >= 4.0) || !std::isfinite(options.oversample))
        throw Error("oversample must be at least 4");

    // whole reference cycles, so the sidebands of a locked carrier sit on bins
    const double f_ref = options.reference_frequency;
    const double start = std::max(window.start, time.front());
    const double stop = std::min(window.stop, time.back());
    const double available = (stop - start) * f_ref;
    if (!(available >= minimum_cycles - 1e-6)) {
        std::ostringstream message;
        message << "spur needs " << minimum_cycles << " reference cycles, the window holds " << available;
        throw Error(message.str());
    }
    const int cycles = static_cast<int>(std::floor(available + 1e-6));
    const double record = cycles / f_ref;

    // carrier estimate from the edges
    const std::vector<double> rising = edge_times(time, value, threshold, Edge::rising);
    const double f_estimate = measure_frequency(rising, {start, start + record}).frequency;
    const long harmonic = std::lround(f_estimate / f_ref);
    if (harmonic < 1)
        throw Error("carrier is below the reference frequency");

    // the sample rate is (oversample + 1/2) times the carrier, so the carrier's odd harmonics
    // alias onto multiples of half the carrier and not onto the reference sidebands
    const long per_cycle = std::lround((options.oversample + 0.5) * static_cast<double>(harmonic));
    const std::size_t n = static_cast<std::size_t>(cycles) * static_cast<std::size_t>(per_cycle);
    const double sample_rate = static_cast<double>(per_cycle) * f_ref;

    // each sample is the mean of the interpolated waveform over its interval, a boxcar that keeps
    // the sidebands of the edges' high harmonics from aliasing onto those of the carrier
    std::vector<double> area(time.size(), 0.0);
    for (std::size_t k = 1; k < time.size(); ++k)
        area[k] = area[k - 1] + (time[k] - time[k - 1]) * (value[k] + value[k - 1]) / 2;
    std::size_t i = 0;
    auto area_to = [&](double t) {
        while (i + 2 < time.size() && time[i + 1] < t)
            ++i;
        const double span = time[i + 1] - time[i];
        const double fraction = span > 0.0 ? std::clamp((t - time[i]) / span, 0.0, 1.0) : 0.0;
        const double level = value[i] + fraction * (value[i + 1] - value[i]);
        return area[i] + fraction * span * (value[i] + level) / 2;
    };

    std::unique_ptr<double, FftwFree> samples(fftw_alloc_real(n));
    std::unique_ptr<fftw_complex, FftwFree> spectrum(fftw_alloc_complex(n / 2 + 1));
    if (!samples || !spectrum)
        throw Error("out of memory for the spur transform");
    double* x = samples.get();
    double mean = 0.0;
    double left = area_to(start);
    for (std::size_t j = 0; j < n; ++j) {
        const double right = area_to(start + static_cast<double>(j + 1) / sample_rate);
        x[j] = (right - left) * sample_rate;
        left = right;
        mean += x[j];
    }
    mean /= static_cast<double>(n);
    for (std::size_t j = 0; j < n; ++j)
        x[j] = (x[j] - mean) * window_weight(options.window, j, n);

    // transform
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(n), x, spectrum.get(), FFTW_ESTIMATE);
    if (!plan)
        throw Error("FFTW could not plan the transform");
    fftw_execute(plan);
    fftw_destroy_plan(plan);
    std::vector<double> power(n / 2 + 1);
    for (std::size_t k = 0; k < power.size(); ++k)
        power[k] = spectrum.get()[k][0] * spectrum.get()[k][0] + spectrum.get()[k][1] * spectrum.get()[k][1];

    // carrier peak near the estimate
    const long lobe = lobe_half_width(options.window);
    const long last_bin = static_cast<long>(power.size()) - 1;
    const double bin_width = f_ref / cycles;
    const long guess = std::lround(f_estimate / bin_width);
    const long from = std::max(guess - cycles / 2, lobe + 1L);
    const long to = std::min(guess + cycles / 2, last_bin - lobe);
    if (from > to)
        throw Error("carrier estimate lies outside the spectrum");
    long peak = from;
    for (long k = from; k <= to; ++k)
        if (power[k] > power[peak])
            peak = k;
    if (peak - cycles - lobe < 1 || peak + cycles + lobe > last_bin)
        throw Error("reference sidebands fall outside the spectrum");

    // main-lobe sums, so a tone between bins loses nothing to scalloping
    auto lobe_power = [&](long centre) {
        double sum = 0.0;
        for (long k = centre - lobe; k <= centre + lobe; ++k)
            sum += power[k];
        return sum;
    };
    const double carrier = lobe_power(peak);
    if (!(carrier > 0.0))
        throw Error("carrier has no power");

    Spur result;
    result.carrier_frequency = static_cast<double>(peak) * bin_width;
    result.lower_dbc = to_dbc(lobe_power(peak - cycles) / carrier);
    result.upper_dbc = to_dbc(lobe_power(peak + cycles) / carrier);
    result.worst_dbc = largest({result.lower_dbc, result.upper_dbc});
    result.sample_rate = sample_rate;
    result.samples = n;
    result.reference_cycles = cycles;
    return result;
}

EdgeSpur spur_from_edges(const std::vector<double>& rising, double reference_frequency, Window window)
{
    if (!(reference_frequency > 0.0) || !std::isfinite(reference_frequency))
        throw Error("reference frequency must be positive");
    const std::vector<double> all = in_window(rising, window);
    if (all.size() < 2)
        throw Error("fewer than two rising edges in the window");

    // whole reference cycles from the first edge
    const double first = all.front();
    const int cycles = static_cast<int>(std::floor((all.back() - first) * reference_frequency + 1e-6));
    if (cycles < 2)
        throw Error("edge spur needs two reference cycles of edges");
    std::vector<double> edges;
    for (double t : all)
        if (t < first + cycles / reference_frequency)
            edges.push_back(t - first);
    const std::size_t count = edges.size();
    if (count < 8)
        throw Error("too few edges for the edge spur");

    const double period = edges.back() / static_cast<double>(count - 1);
    for (std::size_t k = 1; k < count; ++k) {
        const double step = edges[k] - edges[k - 1];
        if (step < 0.5 * period || step > 1.5 * period)
            throw Error("edge series has a gap or a glitch, so the edges cannot be numbered");
    }

    // ideal clock and a tone at f_ref, fitted together so the tone does not leak into the slope
    const double omega = 2.0 * pi * reference_frequency;
    const double centre = static_cast<double>(count - 1) / 2;
    const double scale = static_cast<double>(count);
    std::array<std::array<double, 5>, 4> normal{};
    for (std::size_t k = 0; k < count; ++k) {
        const double ideal = static_cast<double>(k) * period;
        const std::array<double, 4> row = {1.0, (static_cast<double>(k) - centre) / scale,
                                           std::cos(omega * ideal), std::sin(omega * ideal)};
        for (int a = 0; a < 4; ++a) {
            for (int b = 0; b < 4; ++b)
                normal[a][b] += row[a] * row[b];
            normal[a][4] += row[a] * edges[k];
        }
    }
    const std::array<double, 4> fit = solve(normal);

    double square_sum = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double ideal = fit[0] + fit[1] * (static_cast<double>(k) - centre) / scale;
        square_sum += (edges[k] - ideal) * (edges[k] - ideal);
    }

    EdgeSpur result;
    result.carrier_frequency = scale / fit[1];
    result.amplitude = std::hypot(fit[2], fit[3]);
    result.dbc = std::max(20.0 * std::log10(pi * result.carrier_frequency * result.amplitude), lowest_dbc);
    result.tie_rms = std::sqrt(square_sum / static_cast<double>(count));
    result.edges = count;
    result.reference_cycles = cycles;
    return result;
}

}
