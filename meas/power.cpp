#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace meas {

namespace {

struct Point {
    double time;
    double voltage;
    double current;
};

Point point_at(const std::vector<double>& time, const std::vector<double>& voltage,
               const std::vector<double>& current, std::size_t i, double t)
{
    const double span = time[i + 1] - time[i];
    const double fraction = span > 0.0 ? (t - time[i]) / span : 0.0;
    return {t, voltage[i] + fraction * (voltage[i + 1] - voltage[i]),
            current[i] + fraction * (current[i + 1] - current[i])};
}

// exact integral of the product of two piecewise-linear signals
double product_integral(const Point& a, const Point& b)
{
    return (b.time - a.time) / 6.0
           * (2 * a.voltage * a.current + a.voltage * b.current + b.voltage * a.current
              + 2 * b.voltage * b.current);
}

double product_average(const std::vector<double>& time, const std::vector<double>& supply_voltage,
                       const std::vector<double>& supply_current, Window window)
{
    if (time.size() != supply_voltage.size() || time.size() != supply_current.size())
        throw Error("time and signal columns have different lengths");
    if (time.size() < 2)
        throw Error("fewer than two samples");

    // a window that reaches past the data would quietly shorten the average
    const double slack = 1e-9 * (time.back() - time.front());
    if ((std::isfinite(window.start) && window.start < time.front() - slack)
        || (std::isfinite(window.stop) && window.stop > time.back() + slack)) {
        std::ostringstream message;
        message << "averaging window " << window.start << " to " << window.stop << " s reaches outside the data, "
                << time.front() << " to " << time.back() << " s";
        throw Error(message.str());
    }
    const double start = std::max(window.start, time.front());
    const double stop = std::min(window.stop, time.back());
    if (!(stop > start))
        throw Error("averaging window is empty");

    double integral = 0.0;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        const double left = std::max(time[i], start);
        const double right = std::min(time[i + 1], stop);
        if (!(right > left))
            continue;
        integral += product_integral(point_at(time, supply_voltage, supply_current, i, left),
                                     point_at(time, supply_voltage, supply_current, i, right));
    }
    return integral / (stop - start);
}

}

double average_power(const std::vector<double>& time, const std::vector<double>& supply_voltage,
                     const std::vector<double>& supply_current, Window window)
{
    return -product_average(time, supply_voltage, supply_current, window);
}

double average_power(const std::vector<double>& time, double supply_voltage,
                     const std::vector<double>& supply_current, Window window)
{
    if (!std::isfinite(supply_voltage))
        throw Error("supply voltage is not a number");
    return average_power(time, std::vector<double>(time.size(), supply_voltage), supply_current, window);
}

double time_average(const std::vector<double>& time, const std::vector<double>& value, Window window)
{
    return product_average(time, std::vector<double>(time.size(), 1.0), value, window);
}

}
