#pragma once

#include <cstddef>
#include <iosfwd>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// every function throws this when a figure cannot be measured
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// waveforms
enum class Layout { detect, plain, pairs };

struct Waveform {
    std::vector<double> time;
    std::vector<std::vector<double>> signals;
    std::vector<std::string> names;
    Layout layout = Layout::plain;
};

Waveform parse_waveform(std::istream& input, Layout layout, const std::string& source);
Waveform read_waveform(const std::string& path, Layout layout = Layout::detect);

// key is a 1-based signal number or a header name such as v(out)
const std::vector<double>& find_signal(const Waveform& wave, const std::string& key);

struct Window {
    double start = -std::numeric_limits<double>::infinity();
    double stop = std::numeric_limits<double>::infinity();
};

// edges
enum class Edge { rising, falling, both };

// hysteresis is the full width of the band around the threshold that an edge must cross
struct Crossing {
    double time;
    bool rising;
};

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double threshold, double hysteresis = 0.0);
std::vector<double> edge_times(const std::vector<double>& time, const std::vector<double>& value,
                               double threshold, Edge edge, double hysteresis = 0.0);
std::vector<double> in_window(const std::vector<double>& edges, Window window);
double midpoint_threshold(const std::vector<double>& time, const std::vector<double>& value,
                          Window window = {}, double minimum_swing = 0.0);

// frequency and period
struct Frequency {
    double frequency;
    double period_mean;
    double period_min;
    double period_max;
    std::vector<double> periods;
};

Frequency measure_frequency(const std::vector<double>& rising, Window window = {});

// clock edges in [reference k, reference k+1) for every reference cycle
std::vector<int> cycle_counts(const std::vector<double>& reference_rising,
                              const std::vector<double>& clock_rising);

// reference edge minus the nearest divided edge, positive when the divided clock is early
std::vector<double> phase_errors(const std::vector<double>& reference_rising,
                                 const std::vector<double>& divided_rising);

// duty cycle as a fraction, from cycles that start with a rising edge
struct Duty {
    double duty;
    double duty_min;
    double duty_max;
    double high_mean;
    double period_mean;
    std::vector<double> cycles;
};

Duty measure_duty(const std::vector<double>& rising, const std::vector<double>& falling,
                  Window window = {});

// reference spur
enum class SpectralWindow { blackman_harris, hann };

struct SpurOptions {
    double reference_frequency = 250e6;
    double oversample = 16.0;
    SpectralWindow window = SpectralWindow::blackman_harris;
};

struct Spur {
    double carrier_frequency;
    double lower_dbc;
    double upper_dbc;
    double worst_dbc;
    double sample_rate;
    std::size_t samples;
    int reference_cycles;
};

// not thread-safe, because it plans an FFTW transform
Spur spur_from_waveform(const std::vector<double>& time, const std::vector<double>& value,
                        double threshold, Window window = {}, const SpurOptions& options = {});

// dbc is 20 log10(pi f_c a) for the amplitude a of the time-interval error at f_ref,
// so it sees phase modulation only
struct EdgeSpur {
    double carrier_frequency;
    double amplitude;
    double dbc;
    double tie_rms;
    std::size_t edges;
    int reference_cycles;
};

EdgeSpur spur_from_edges(const std::vector<double>& rising, double reference_frequency,
                         Window window = {});

// delivered supply power, positive because the ngspice current of a voltage source
// is negative while the source delivers power
double average_power(const std::vector<double>& time, const std::vector<double>& supply_voltage,
                     const std::vector<double>& supply_current, Window window = {});
double average_power(const std::vector<double>& time, double supply_voltage,
                     const std::vector<double>& supply_current, Window window = {});
double time_average(const std::vector<double>& time, const std::vector<double>& value, Window window = {});

// worst of several values, where farthest gives the value and not its distance
double largest(const std::vector<double>& values);
double smallest(const std::vector<double>& values);
double farthest(const std::vector<double>& values, double target);

// command-line entry, returns the exit status
int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}
