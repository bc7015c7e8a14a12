#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <random>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

// log-spaced trapezoid integral of a density over [low, high]
double log_integral(const std::function<double(double)>& density, double low, double high, int points = 4000)
{
    double sum = 0.0;
    double previous_f = low, previous = density(low);
    for (int k = 1; k <= points; ++k) {
        const double f = low * std::pow(high / low, static_cast<double>(k) / points);
        const double value = density(f);
        sum += 0.5 * (value + previous) * (f - previous_f);
        previous_f = f;
        previous = value;
    }
    return sum;
}

}

LinearLoop linear_loop(const Blocks& blocks, const Gains& gains, int n2, int band, double fine)
{
    const double f = 2.0 * n2 * reference_frequency;
    const double kp = gains.kp_at_16 / 256.0 * 16.0 / n2;
    const double ki = gains.ki_at_16 / 256.0 * 16.0 / n2;
    const double per_code = fine_gain(blocks, band, fine) / (blocks.tdc_step * f * reference_frequency);
    return {kp * per_code, ki * per_code};
}

std::complex<double> open_loop(const LinearLoop& loop, double frequency)
{
    const std::complex<double> zi = std::polar(1.0, -2 * pi * frequency / reference_frequency);
    return zi * zi * (loop.alpha + loop.beta / (1.0 - zi)) / (1.0 - zi);
}

std::complex<double> closed_loop(const LinearLoop& loop, double frequency)
{
    const auto l = open_loop(loop, frequency);
    return l / (1.0 + l);
}

// continuous-time equivalent: natural frequency sqrt(beta) per cycle
double damping(const LinearLoop& loop)
{
    if (!(loop.beta > 0))
        throw Error("the integral gain must be positive");
    return loop.alpha / (2 * std::sqrt(loop.beta));
}

Response unit_circle_response(const LinearLoop& loop)
{
    if (!(loop.alpha > 0) || !(loop.beta > 0))
        throw Error("the loop gains must be positive");
    const double low = 1e4, high = reference_frequency / 2;
    const int points = 3000;
    auto gain_db = [&](double f) { return 20 * std::log10(std::abs(closed_loop(loop, f))); };

    Response result;
    result.bandwidth = high;
    double previous_f = low;
    bool found = false;
    for (int k = 0; k <= points; ++k) {
        const double f = low * std::pow(high / low, static_cast<double>(k) / points);
        const double g = gain_db(f);
        if (!std::isfinite(g))
            throw Error("the closed loop is singular at " + std::to_string(f) + " Hz");
        result.peaking_db = std::max(result.peaking_db, g);
        if (!found && g < -3.0) {
            double a = previous_f, b = f;
            for (int i = 0; i < 60; ++i) {
                const double mid = std::sqrt(a * b);
                (gain_db(mid) < -3.0 ? b : a) = mid;
            }
            result.bandwidth = std::sqrt(a * b);
            found = true;
        }
        previous_f = f;
    }

    // an unstable loop can still show a finite gain on the unit circle
    auto step = linear_step(loop, 1.0, 4000);
    double tail = 0.0;
    for (std::size_t k = step.size() - 200; k < step.size(); ++k)
        tail = std::isfinite(step[k]) ? std::max(tail, std::fabs(step[k])) : 1e300;
    result.settles = tail < 1e-3;
    return result;
}

Response response(const LinearLoop& loop)
{
    const Response result = unit_circle_response(loop);
    if (!(result.bandwidth < reference_frequency / 2))
        throw Error("the closed loop does not fall 3 dB below half the reference frequency");
    if (!result.settles)
        throw Error("the linear loop does not settle: alpha " + std::to_string(loop.alpha) + ", beta " +
                    std::to_string(loop.beta));
    return result;
}

LinearLoop channel_loop(const Blocks& blocks, const Gains& gains, int n2)
{
    const double position = band_of_frequency(blocks, 2.0 * n2 * reference_frequency);
    const int band = std::clamp(static_cast<int>(std::lround(position)), 0, bands - 1);
    const double fine = std::clamp(128.0 + (position - band) * blocks.band_step_codes, 0.0, 255.0);
    return linear_loop(blocks, gains, n2, band, fine);
}

// error[k] is ref less div less the set point, with div put step late at edge 0
std::vector<double> linear_step(const LinearLoop& loop, double step, int cycles)
{
    std::vector<double> error(cycles, 0.0);
    double previous = 0.0, sum = 0.0;
    double current = -step;
    for (int k = 0; k < cycles; ++k) {
        error[k] = current;
        sum += previous;
        const double next = current - loop.alpha * previous - loop.beta * sum;
        previous = current;
        current = next;
    }
    return error;
}

LinearLoop fit_step(const std::vector<double>& error, double step)
{
    const int cycles = static_cast<int>(error.size());
    if (cycles < 20)
        throw Error("a step response needs at least 20 cycles, has " + std::to_string(cycles));
    if (!(step > 0))
        throw Error("the step must be positive");
    for (double e : error)
        if (!std::isfinite(e))
            throw Error("the step response holds a value that is not finite");
    if (!(error[0] < -0.5 * step))
        throw Error("the step response does not start late by the step");

    auto cost = [&](double log_alpha, double log_beta) {
        const auto model = linear_step({std::exp(log_alpha), std::exp(log_beta)}, step, cycles);
        double sum = 0.0;
        for (int k = 0; k < cycles; ++k)
            sum += (model[k] - error[k]) * (model[k] - error[k]);
        return std::isfinite(sum) ? sum : 1e30;
    };

    // coarse grid, then a shrinking pattern search
    double best_a = 0, best_b = 0, best = 1e300;
    for (int i = 0; i <= 60; ++i)
        for (int j = 0; j <= 60; ++j) {
            const double a = std::log(0.003) + i * (std::log(1.5) - std::log(0.003)) / 60;
            const double b = std::log(1e-5) + j * (std::log(0.5) - std::log(1e-5)) / 60;
            const double c = cost(a, b);
            if (c < best) {
                best = c;
                best_a = a;
                best_b = b;
            }
        }
    for (double size = 0.1; size > 1e-6; size /= 2)
        for (bool moved = true; moved;) {
            moved = false;
            for (auto [da, db] : {std::pair{size, 0.0}, {-size, 0.0}, {0.0, size}, {0.0, -size}}) {
                const double c = cost(best_a + da, best_b + db);
                if (c < best) {
                    best = c;
                    best_a += da;
                    best_b += db;
                    moved = true;
                }
            }
        }

    const double residual = std::sqrt(best / cycles);
    if (!(residual < 0.2 * step))
        throw Error("no second-order loop fits the step response (residual " + std::to_string(residual / step) +
                    " of the step)");
    return {std::exp(best_a), std::exp(best_b)};
}

std::vector<std::complex<double>> fft(std::vector<std::complex<double>> data, bool inverse)
{
    const std::size_t n = data.size();
    if (n == 0 || (n & (n - 1)))
        throw Error("fft length must be a power of two");
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = (inverse ? 2 : -2) * pi / length;
        const std::complex<double> turn = std::polar(1.0, angle);
        for (std::size_t i = 0; i < n; i += length) {
            std::complex<double> w = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const auto u = data[i + k], v = data[i + k + length / 2] * w;
                data[i + k] = u + v;
                data[i + k + length / 2] = u - v;
                w *= turn;
            }
        }
    }
    if (inverse)
        for (auto& x : data)
            x /= static_cast<double>(n);
    return data;
}

Spectrum welch(const std::vector<double>& samples, double sample_rate, std::size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)))
        throw Error("the Welch segment must be a power of two of at least 16");
    if (samples.size() < segment)
        throw Error("fewer samples (" + std::to_string(samples.size()) + ") than one segment (" +
                    std::to_string(segment) + ")");
    for (double x : samples)
        if (!std::isfinite(x))
            throw Error("a sample is not finite");
    if (!(sample_rate > 0))
        throw Error("the sample rate must be positive");

    std::vector<double> window(segment);
    double power = 0.0;
    for (std::size_t k = 0; k < segment; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2 * pi * k / segment);
        power += window[k] * window[k];
    }
    Spectrum spectrum;
    spectrum.density.assign(segment / 2 + 1, 0.0);
    for (std::size_t k = 0; k <= segment / 2; ++k)
        spectrum.frequency.push_back(k * sample_rate / segment);

    int count = 0;
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        double mean = 0.0;
        for (std::size_t k = 0; k < segment; ++k)
            mean += samples[start + k];
        mean /= segment;
        std::vector<std::complex<double>> data(segment);
        for (std::size_t k = 0; k < segment; ++k)
            data[k] = (samples[start + k] - mean) * window[k];
        data = fft(std::move(data));
        for (std::size_t k = 0; k <= segment / 2; ++k) {
            const double scale = (k == 0 || k == segment / 2) ? 1.0 : 2.0;
            spectrum.density[k] += scale * std::norm(data[k]) / (sample_rate * power);
        }
        ++count;
    }
    for (auto& d : spectrum.density)
        d /= count;
    return spectrum;
}

// each bin stands for the band of its own width around it
double integrate(const Spectrum& spectrum, double low, double high)
{
    if (spectrum.frequency.size() < 2)
        throw Error("the spectrum is empty");
    if (!(high > low) || low < 0)
        throw Error("the band must have high above low");
    if (high > spectrum.frequency.back() * (1 + 1e-9))
        throw Error("the band reaches past the spectrum's highest frequency");
    const double bin = spectrum.frequency[1] - spectrum.frequency[0];
    if (low < bin)
        throw Error("the band starts below the spectrum's first bin");
    double sum = 0.0;
    for (std::size_t k = 0; k < spectrum.frequency.size(); ++k) {
        const double a = std::max(low, spectrum.frequency[k] - bin / 2);
        const double b = std::min(high, spectrum.frequency[k] + bin / 2);
        if (b > a)
            sum += spectrum.density[k] * (b - a);
    }
    return sum;
}

double rms_jitter(const std::vector<double>& samples, double sample_rate, double low, double high,
                  std::size_t segment)
{
    return std::sqrt(integrate(welch(samples, sample_rate, segment), low, high));
}

Spectrum periodogram(const std::vector<double>& samples, double sample_rate)
{
    const std::size_t n = samples.size();
    if (n < 16 || (n & (n - 1)))
        throw Error("a periodogram needs a record whose length is a power of two of at least 16, not " +
                    std::to_string(n));
    if (!(sample_rate > 0))
        throw Error("the sample rate must be positive");
    double mean = 0.0;
    for (double x : samples) {
        if (!std::isfinite(x))
            throw Error("a sample is not finite");
        mean += x / n;
    }

    std::vector<std::complex<double>> data(n);
    double power = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        const double x = 2 * pi * k / n;
        const double w = 0.35875 - 0.48829 * std::cos(x) + 0.14128 * std::cos(2 * x) - 0.01168 * std::cos(3 * x);
        data[k] = (samples[k] - mean) * w;
        power += w * w;
    }
    data = fft(std::move(data));
    Spectrum spectrum;
    for (std::size_t k = 0; k <= n / 2; ++k) {
        const double scale = (k == 0 || k == n / 2) ? 1.0 : 2.0;
        spectrum.frequency.push_back(k * sample_rate / n);
        spectrum.density.push_back(scale * std::norm(data[k]) / (sample_rate * power));
    }
    return spectrum;
}

Tone largest_tone(const Spectrum& periodogram, double low, double high)
{
    const auto& f = periodogram.frequency;
    const auto& d = periodogram.density;
    const int bins = static_cast<int>(d.size());
    if (bins < 2 * (tone_lobe_bins + tone_floor_bins) + 1 || f.size() != d.size())
        throw Error("the periodogram is too short to tell a tone from its floor");
    if (!(high > low) || low < 0)
        throw Error("the band must have high above low");
    const double bin = f[1] - f[0];
    const double margin = std::pow(10.0, tone_margin_db / 10);

    Tone best;
    std::vector<double> side;
    for (int k = 1; k < bins - 1; ++k) {
        if (f[k] < low || f[k] > high || d[k] <= d[k - 1] || d[k] < d[k + 1])
            continue;
        const int first = std::max(0, k - tone_lobe_bins), last = std::min(bins - 1, k + tone_lobe_bins);
        if (*std::max_element(d.begin() + first, d.begin() + last + 1) > d[k])
            continue;

        double lobe = 0.0, centre = 0.0;
        for (int j = first; j <= last; ++j) {
            lobe += d[j] * bin;
            centre += d[j] * bin * f[j];
        }
        if (lobe > best.bound) {
            best.bound = lobe;
            best.bound_frequency = centre / lobe;
        }

        // the geometric mean of the medians on each side, so a floor that falls as a power of
        // the offset reads near its own level at the tone and not at the lower side's
        auto median = [&](int from, int to) {
            side.clear();
            for (int j = std::max(from, 1); j <= std::min(to, bins - 1); ++j)
                side.push_back(d[j]);
            if (side.empty())
                return 0.0;
            std::nth_element(side.begin(), side.begin() + side.size() / 2, side.end());
            return side[side.size() / 2];
        };
        const double below = median(k - tone_lobe_bins - tone_floor_bins, k - tone_lobe_bins - 1);
        const double above = median(k + tone_lobe_bins + 1, k + tone_lobe_bins + tone_floor_bins);
        const double floor = below > 0 && above > 0 ? std::sqrt(below * above) : std::max(below, above);
        if (!(d[k] >= margin * floor))
            continue;

        double power = 0.0, moment = 0.0;
        for (int j = first; j <= last; ++j) {
            const double excess = std::max(d[j] - floor, 0.0) * bin;
            power += excess;
            moment += excess * f[j];
        }
        if (power > best.power) {
            best.found = true;
            best.power = power;
            best.frequency = moment / power;
            best.floor_density = floor;
        }
    }
    return best;
}

double tone_dbc(double power, double carrier)
{
    if (!(power > 0) || !(carrier > 0))
        throw Error("a tone's level needs a positive power and carrier");
    const double to_phase = 2 * pi * carrier;
    return 10 * std::log10(power * to_phase * to_phase / 2);
}

std::vector<double> shaped_noise(const std::function<double(double)>& density, double sample_rate,
                                 std::size_t count, std::uint64_t seed)
{
    std::size_t m = 16;
    while (m < count)
        m <<= 1;
    std::mt19937_64 generator(seed);
    std::normal_distribution<double> normal;
    std::vector<std::complex<double>> spectrum(m, 0.0);
    for (std::size_t k = 1; k < m / 2; ++k) {
        const double s = density(k * sample_rate / m);
        const double scale = std::sqrt(s * sample_rate * m / 4.0);
        const double re = normal(generator), im = normal(generator);
        spectrum[k] = scale * std::complex<double>(re, im);
        spectrum[m - k] = std::conj(spectrum[k]);
    }
    auto data = fft(std::move(spectrum), true);
    std::vector<double> samples(count);
    for (std::size_t k = 0; k < count; ++k)
        samples[k] = data[k].real();
    return samples;
}

std::vector<NoiseSource> noise_sources(const Blocks& blocks, const LinearLoop& loop, int n2, int band, double fine)
{
    const double f = 2.0 * n2 * reference_frequency;
    const double to_time = 1.0 / (2 * pi * f);
    const double g = fine_gain(blocks, band, fine) / (f * reference_frequency);
    auto high_pass = [loop](double x) { return std::norm(1.0 - closed_loop(loop, x)); };
    auto low_pass = [loop](double x) { return std::norm(closed_loop(loop, x)); };
    const double white = 2.0 / reference_frequency;
    const Blocks* b = &blocks;

    std::vector<NoiseSource> sources;
    sources.push_back({"dco thermal", [=](double x) {
                           return 2 * dco_noise(*b, f, x, true, false) * to_time * to_time * high_pass(x);
                       }});
    sources.push_back({"dco flicker", [=](double x) {
                           return 2 * dco_noise(*b, f, x, false, true) * to_time * to_time * high_pass(x);
                       }});
    // first-order error feedback shapes the code error by (1 - z^-1), which the DCO's
    // integration undoes, so the fine code adds white timing noise of g / sqrt(12)
    sources.push_back({"fine quantisation", [=](double x) { return g * g / 12 * white * high_pass(x); }});
    sources.push_back({"tdc quantisation", [=](double x) {
                           return b->tdc_step * b->tdc_step / 12 * white * low_pass(x);
                       }});
    sources.push_back({"reference", [=](double x) {
                           const double t = 1.0 / (2 * pi * reference_frequency);
                           return 2 * reference_noise(x) * t * t * low_pass(x);
                       }});
    sources.push_back({"dividers and tdc noise", [=](double x) {
                           return b->edge_jitter * b->edge_jitter * white * low_pass(x);
                       }});
    sources.push_back({"dtc noise", [=](double x) {
                           return b->dtc_noise * b->dtc_noise * white * low_pass(x);
                       }});
    return sources;
}

std::vector<Contribution> jitter_breakdown(const Blocks& blocks, const LinearLoop& loop, int n2, int band,
                                           double fine, double low, double high)
{
    std::vector<Contribution> parts;
    for (const auto& source : noise_sources(blocks, loop, n2, band, fine))
        parts.push_back({source.source, std::sqrt(log_integral(source.density, low, high))});
    return parts;
}

// the value whose margin to the nearer limit is smallest
double worst_bandwidth(const std::vector<double>& values, double low, double high)
{
    if (values.empty())
        throw Error("no bandwidth to pick from");
    double worst = values.front();
    auto margin = [&](double v) { return std::min(v - low, high - v); };
    for (double v : values) {
        if (!std::isfinite(v))
            throw Error("a bandwidth is not finite");
        if (margin(v) < margin(worst))
            worst = v;
    }
    return worst;
}

double largest(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no value to pick from");
    double worst = values.front();
    for (double v : values) {
        if (!std::isfinite(v))
            throw Error("a value is not finite");
        worst = std::max(worst, v);
    }
    return worst;
}

int lock_cycle(const std::vector<int>& flag, int hold)
{
    if (hold < 1)
        throw Error("the hold must be at least one cycle");
    int run = 0;
    for (std::size_t k = 0; k < flag.size(); ++k) {
        if (flag[k] != 0 && flag[k] != 1)
            throw Error("the lock flag holds a value other than 0 and 1");
        run = flag[k] ? run + 1 : 0;
        if (run == hold)
            return static_cast<int>(k) - hold + 1;
    }
    return -1;
}

}
