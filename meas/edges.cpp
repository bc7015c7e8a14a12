#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace meas {

namespace {

std::string seconds(double time)
{
    std::ostringstream text;
    text.precision(12);
    text << time << " s";
    return text.str();
}

void check_sorted(const std::vector<double>& edges, const char* what)
{
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] >= edges[i - 1]))
            throw Error(std::string(what) + " edges are not in time order");
}

void check_values(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("worst of an empty list");
    for (double v : values)
        if (!std::isfinite(v))
            throw Error("worst of a list with a non-finite value");
}

double interpolate(double t0, double v0, double t1, double v1, double level)
{
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double threshold, double hysteresis)
{
    if (time.size() != value.size())
        throw Error("time and value have different lengths");
    if (time.size() < 2)
        throw Error("fewer than two samples");
    if (!std::isfinite(threshold))
        throw Error("threshold is not a number");
    if (!(hysteresis >= 0.0) || !std::isfinite(hysteresis))
        throw Error("hysteresis must be zero or positive");

    const double low = threshold - hysteresis / 2;
    const double high = threshold + hysteresis / 2;
    std::vector<Crossing> result;

    // state -1 below the band, +1 above it, 0 not yet known
    int state = 0;
    double last_up = 0.0;
    double last_down = 0.0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        const double v = value[i];
        if (i > 0) {
            const double previous = value[i - 1];
            if (previous < threshold && v >= threshold)
                last_up = interpolate(time[i - 1], previous, time[i], v, threshold);
            else if (previous > threshold && v <= threshold)
                last_down = interpolate(time[i - 1], previous, time[i], v, threshold);
        }

        // an edge is the last threshold crossing before the far side of the band is reached
        if (v > high) {
            if (state < 0)
                result.push_back({last_up, true});
            state = 1;
        } else if (v < low) {
            if (state > 0)
                result.push_back({last_down, false});
            state = -1;
        }
    }
    return result;
}

std::vector<double> edge_times(const std::vector<double>& time, const std::vector<double>& value,
                               double threshold, Edge edge, double hysteresis)
{
    std::vector<double> result;
    for (const Crossing& crossing : crossings(time, value, threshold, hysteresis))
        if (edge == Edge::both || crossing.rising == (edge == Edge::rising))
            result.push_back(crossing.time);
    return result;
}

std::vector<double> in_window(const std::vector<double>& edges, Window window)
{
    std::vector<double> result;
    for (double t : edges)
        if (t >= window.start && t <= window.stop)
            result.push_back(t);
    return result;
}

double midpoint_threshold(const std::vector<double>& time, const std::vector<double>& value,
                          Window window, double minimum_swing)
{
    if (time.size() != value.size())
        throw Error("time and value have different lengths");

    double minimum = 0.0;
    double maximum = 0.0;
    bool any = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < window.start || time[i] > window.stop)
            continue;
        if (!any) {
            minimum = maximum = value[i];
            any = true;
        }
        minimum = std::min(minimum, value[i]);
        maximum = std::max(maximum, value[i]);
    }
    if (!any)
        throw Error("no samples in the window");
    if (maximum - minimum <= minimum_swing || maximum == minimum) {
        std::ostringstream message;
        message << "signal swings only " << maximum - minimum << " (from " << minimum << " to "
                << maximum << "), so it has no edges to measure";
        throw Error(message.str());
    }
    return (minimum + maximum) / 2;
}

Frequency measure_frequency(const std::vector<double>& rising, Window window)
{
    check_sorted(rising, "rising");
    const std::vector<double> edges = in_window(rising, window);
    if (edges.size() < 2)
        throw Error("fewer than two rising edges in the window, found " + std::to_string(edges.size()));

    Frequency result;
    for (std::size_t i = 1; i < edges.size(); ++i)
        result.periods.push_back(edges[i] - edges[i - 1]);
    const double span = edges.back() - edges.front();
    if (!(span > 0.0))
        throw Error("rising edges span no time");
    result.frequency = static_cast<double>(edges.size() - 1) / span;
    result.period_mean = span / static_cast<double>(edges.size() - 1);
    result.period_min = smallest(result.periods);
    result.period_max = largest(result.periods);
    return result;
}

std::vector<int> cycle_counts(const std::vector<double>& reference_rising,
                              const std::vector<double>& clock_rising)
{
    check_sorted(reference_rising, "reference");
    check_sorted(clock_rising, "clock");
    if (reference_rising.size() < 2)
        throw Error("fewer than two reference edges, found " + std::to_string(reference_rising.size()));
    if (clock_rising.empty())
        throw Error("the clock has no rising edges");

    std::vector<int> counts;
    for (std::size_t k = 0; k + 1 < reference_rising.size(); ++k) {
        const auto first = std::lower_bound(clock_rising.begin(), clock_rising.end(), reference_rising[k]);
        const auto last = std::lower_bound(clock_rising.begin(), clock_rising.end(), reference_rising[k + 1]);
        counts.push_back(static_cast<int>(last - first));
    }
    return counts;
}

std::vector<double> phase_errors(const std::vector<double>& reference_rising,
                                 const std::vector<double>& divided_rising)
{
    check_sorted(reference_rising, "reference");
    check_sorted(divided_rising, "divided");
    if (reference_rising.empty())
        throw Error("the reference has no rising edges");
    if (divided_rising.empty())
        throw Error("the divided clock has no rising edges");

    std::vector<double> errors;
    for (double reference : reference_rising) {
        const auto after = std::lower_bound(divided_rising.begin(), divided_rising.end(), reference);
        double nearest;
        if (after == divided_rising.begin())
            nearest = *after;
        else if (after == divided_rising.end())
            nearest = *(after - 1);
        else
            nearest = reference - *(after - 1) <= *after - reference ? *(after - 1) : *after;
        errors.push_back(reference - nearest);
    }
    return errors;
}

Duty measure_duty(const std::vector<double>& rising, const std::vector<double>& falling, Window window)
{
    check_sorted(rising, "rising");
    check_sorted(falling, "falling");
    const std::vector<double> starts = in_window(rising, window);
    const std::vector<double> ends = in_window(falling, window);

    Duty result;
    double high_sum = 0.0;
    double period_sum = 0.0;
    for (std::size_t k = 0; k + 1 < starts.size(); ++k) {
        const auto fall = std::upper_bound(ends.begin(), ends.end(), starts[k]);
        if (fall == ends.end() || *fall >= starts[k + 1])
            throw Error("no falling edge between the rising edges at " + seconds(starts[k]) + " and "
                        + seconds(starts[k + 1]));
        if (fall + 1 != ends.end() && *(fall + 1) < starts[k + 1])
            throw Error("two falling edges between the rising edges at " + seconds(starts[k]) + " and "
                        + seconds(starts[k + 1]));
        const double high = *fall - starts[k];
        const double period = starts[k + 1] - starts[k];
        high_sum += high;
        period_sum += period;
        result.cycles.push_back(high / period);
    }
    if (result.cycles.empty())
        throw Error("no complete cycle in the window");

    result.duty = high_sum / period_sum;
    result.duty_min = smallest(result.cycles);
    result.duty_max = largest(result.cycles);
    result.high_mean = high_sum / static_cast<double>(result.cycles.size());
    result.period_mean = period_sum / static_cast<double>(result.cycles.size());
    return result;
}

double largest(const std::vector<double>& values)
{
    check_values(values);
    return *std::max_element(values.begin(), values.end());
}

double smallest(const std::vector<double>& values)
{
    check_values(values);
    return *std::min_element(values.begin(), values.end());
}

double farthest(const std::vector<double>& values, double target)
{
    if (!std::isfinite(target))
        throw Error("distance from a non-finite target");
    check_values(values);
    double worst = values.front();
    for (double v : values)
        if (std::fabs(v - target) > std::fabs(worst - target))
            worst = v;
    return worst;
}

}
