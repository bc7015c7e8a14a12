#include "meas.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace meas {

namespace {

const char* const usage_text = R"(usage: meas COMMAND [FILE] [options]

commands:
  edges FILE --signal S [--edge rising|falling|both]
  freq  FILE --signal S [--series]
  count FILE --reference R --clock C [--series]
  phase FILE --reference R --divided D [--series]
  duty  FILE --signal S [--invert] [--series]
  spur  FILE --signal S [--fref HZ] [--window blackman-harris|hann] [--oversample X]
  power FILE --current I (--supply V | --vdd VOLTS)
  worst max|min|farthest [--target X] VALUE...

FILE is ngspice wrdata output (time and value pairs) or plain columns of
time and values, one row per time point, with an optional line of names.
A signal is picked by its number (1 is the first after time) or its name.

file options:
  --layout detect|plain|pairs   column layout (detect)
  --from S  --to S              time window in seconds (whole record)
  --threshold V                 edge threshold (middle of the signal's range)
  --hysteresis V                band that an edge must cross fully (0)
  --min-swing V                 smallest range accepted for the middle threshold (0.1)

Figures are printed as name = number, times in ps, frequency in GHz, duty in
percent and power in mW. Phase is the reference edge minus the nearest divided
edge, positive when the divided clock is early. Power is -average(v * i), which
is the power that the supply delivers, because the ngspice current of a voltage
source is negative while it delivers power.
)";

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;
};

class UsageError : public Error {
public:
    using Error::Error;
};

const std::set<std::string> file_options = {"layout", "from", "to", "threshold", "hysteresis", "min-swing"};

const std::map<std::string, std::set<std::string>> command_options = {
    {"edges", {"signal", "edge"}},
    {"freq", {"signal"}},
    {"count", {"reference", "clock"}},
    {"phase", {"reference", "divided"}},
    {"duty", {"signal"}},
    {"spur", {"signal", "fref", "window", "oversample"}},
    {"power", {"current", "supply", "vdd"}},
    {"worst", {"target"}},
};

const std::map<std::string, std::set<std::string>> command_flags = {
    {"freq", {"series"}},
    {"count", {"series"}},
    {"phase", {"series"}},
    {"duty", {"invert", "series"}},
};

Arguments parse_arguments(const std::vector<std::string>& words)
{
    Arguments arguments;
    arguments.command = words.front();
    const auto known = command_options.find(arguments.command);
    if (known == command_options.end())
        throw UsageError("unknown command '" + arguments.command + "'");
    std::set<std::string> values = known->second;
    if (arguments.command != "worst")
        values.insert(file_options.begin(), file_options.end());
    const auto flag_list = command_flags.find(arguments.command);
    const std::set<std::string> flags = flag_list == command_flags.end() ? std::set<std::string>() : flag_list->second;

    for (std::size_t i = 1; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) {
            arguments.positional.push_back(word);
            continue;
        }
        const std::string name = word.substr(2);
        if (flags.count(name)) {
            arguments.flags.insert(name);
        } else if (values.count(name)) {
            if (i + 1 >= words.size())
                throw UsageError("option --" + name + " needs a value");
            if (arguments.options.count(name))
                throw UsageError("option --" + name + " given twice");
            arguments.options[name] = words[++i];
        } else {
            throw UsageError("unknown option '" + word + "' for " + arguments.command);
        }
    }
    return arguments;
}

double parse_value(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw UsageError(what + ": '" + text + "' is not a number");
    return number;
}

double number_option(const Arguments& arguments, const std::string& name, double fallback)
{
    const auto found = arguments.options.find(name);
    return found == arguments.options.end() ? fallback : parse_value(found->second, "--" + name);
}

const std::string& required(const Arguments& arguments, const std::string& name)
{
    const auto found = arguments.options.find(name);
    if (found == arguments.options.end())
        throw UsageError(arguments.command + " needs --" + name);
    return found->second;
}

void print(std::ostream& out, const std::string& name, double value)
{
    std::ostringstream line;
    line.precision(12);
    line << name << " = " << value << "\n";
    out << line.str();
}

// mean, smallest and largest of a series, as name_mean, name_min and name_max
void print_spread(std::ostream& out, const std::string& name, const std::string& unit,
                  const std::vector<double>& values, double scale)
{
    double sum = 0.0;
    for (double v : values)
        sum += v;
    print(out, name + "_mean" + unit, sum / static_cast<double>(values.size()) * scale);
    print(out, name + "_min" + unit, smallest(values) * scale);
    print(out, name + "_max" + unit, largest(values) * scale);
}

void print_series(std::ostream& out, const std::string& name, const std::vector<double>& values, double scale)
{
    for (std::size_t k = 0; k < values.size(); ++k)
        print(out, name + "_" + std::to_string(k), values[k] * scale);
}

// file, window and edges shared by the waveform commands
struct Context {
    Waveform wave;
    Window window;
    const Arguments& arguments;

    explicit Context(const Arguments& given) : arguments(given)
    {
        if (arguments.positional.size() != 1)
            throw UsageError(arguments.command + " needs exactly one input file");
        Layout layout = Layout::detect;
        const auto found = arguments.options.find("layout");
        if (found != arguments.options.end()) {
            if (found->second == "plain")
                layout = Layout::plain;
            else if (found->second == "pairs")
                layout = Layout::pairs;
            else if (found->second != "detect")
                throw UsageError("--layout must be detect, plain or pairs");
        }
        window.start = number_option(arguments, "from", window.start);
        window.stop = number_option(arguments, "to", window.stop);
        if (!(window.stop > window.start))
            throw UsageError("--to must be later than --from");
        wave = read_waveform(arguments.positional.front(), layout);
        if (window.start > wave.time.back() || window.stop < wave.time.front())
            throw Error("the window lies outside the data");
    }

    const std::vector<double>& signal(const std::string& option) const
    {
        return find_signal(wave, required(arguments, option));
    }

    double threshold(const std::string& option) const
    {
        if (arguments.options.count("threshold"))
            return number_option(arguments, "threshold", 0.0);
        return midpoint_threshold(wave.time, signal(option), window, number_option(arguments, "min-swing", 0.1));
    }

    std::vector<Crossing> edges(const std::string& option) const
    {
        const double level = threshold(option);
        const std::vector<Crossing> found =
            crossings(wave.time, signal(option), level, number_option(arguments, "hysteresis", 0.0));
        if (found.empty()) {
            std::ostringstream message;
            message << "signal " << required(arguments, option) << " never crosses " << level;
            throw Error(message.str());
        }
        return found;
    }

    std::vector<double> edges(const std::string& option, bool rising) const
    {
        std::vector<double> result;
        for (const Crossing& crossing : edges(option))
            if (crossing.rising == rising)
                result.push_back(crossing.time);
        return result;
    }
};

void edges_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    const std::string kind = arguments.options.count("edge") ? arguments.options.at("edge") : "rising";
    if (kind != "rising" && kind != "falling" && kind != "both")
        throw UsageError("--edge must be rising, falling or both");

    std::vector<double> rising;
    std::vector<double> falling;
    for (const Crossing& crossing : context.edges("signal")) {
        if (crossing.time < context.window.start || crossing.time > context.window.stop)
            continue;
        (crossing.rising ? rising : falling).push_back(crossing.time);
    }
    if (kind != "falling" && rising.empty())
        throw Error("no rising edge in the window");
    if (kind != "rising" && falling.empty())
        throw Error("no falling edge in the window");

    if (kind != "falling") {
        print(out, "rise_count", static_cast<double>(rising.size()));
        print_series(out, "rise_ps", rising, 1e12);
    }
    if (kind != "rising") {
        print(out, "fall_count", static_cast<double>(falling.size()));
        print_series(out, "fall_ps", falling, 1e12);
    }
}

void freq_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    const Frequency result = measure_frequency(context.edges("signal", true), context.window);
    print(out, "frequency_ghz", result.frequency * 1e-9);
    print(out, "period_mean_ps", result.period_mean * 1e12);
    print(out, "period_min_ps", result.period_min * 1e12);
    print(out, "period_max_ps", result.period_max * 1e12);
    print(out, "periods", static_cast<double>(result.periods.size()));
    if (arguments.flags.count("series"))
        print_series(out, "period_ps", result.periods, 1e12);
}

void count_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    const std::vector<double> reference = in_window(context.edges("reference", true), context.window);
    const std::vector<double> clock = in_window(context.edges("clock", true), context.window);
    const std::vector<int> counts = cycle_counts(reference, clock);
    const std::vector<double> values(counts.begin(), counts.end());

    print_spread(out, "count", "", values, 1.0);
    print(out, "reference_cycles", static_cast<double>(values.size()));
    if (arguments.flags.count("series"))
        print_series(out, "count", values, 1.0);
}

void phase_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    const std::vector<double> reference = in_window(context.edges("reference", true), context.window);
    const std::vector<double> divided = context.edges("divided", true);
    const std::vector<double> errors = phase_errors(reference, divided);

    print_spread(out, "phase", "_ps", errors, 1e12);
    print(out, "phase_first_ps", errors.front() * 1e12);
    print(out, "phase_last_ps", errors.back() * 1e12);
    print(out, "reference_edges", static_cast<double>(errors.size()));
    if (arguments.flags.count("series"))
        print_series(out, "phase_ps", errors, 1e12);
}

void duty_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    const bool invert = arguments.flags.count("invert") > 0;
    const std::vector<double> rising = context.edges("signal", !invert);
    const std::vector<double> falling = context.edges("signal", invert);
    const Duty result = measure_duty(rising, falling, context.window);
    print(out, "duty_pct", result.duty * 100);
    print(out, "duty_min_pct", result.duty_min * 100);
    print(out, "duty_max_pct", result.duty_max * 100);
    print(out, "high_mean_ps", result.high_mean * 1e12);
    print(out, "period_mean_ps", result.period_mean * 1e12);
    print(out, "cycles", static_cast<double>(result.cycles.size()));
    if (arguments.flags.count("series"))
        print_series(out, "duty_pct", result.cycles, 100);
}

void spur_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    SpurOptions options;
    options.reference_frequency = number_option(arguments, "fref", options.reference_frequency);
    options.oversample = number_option(arguments, "oversample", options.oversample);
    const auto window = arguments.options.find("window");
    if (window != arguments.options.end()) {
        if (window->second == "hann")
            options.window = SpectralWindow::hann;
        else if (window->second != "blackman-harris")
            throw UsageError("--window must be blackman-harris or hann");
    }

    const std::vector<double> rising = context.edges("signal", true);
    const Spur spectrum = spur_from_waveform(context.wave.time, context.signal("signal"),
                                             context.threshold("signal"), context.window, options);
    const EdgeSpur timing = spur_from_edges(rising, options.reference_frequency, context.window);
    print(out, "carrier_ghz", spectrum.carrier_frequency * 1e-9);
    print(out, "spur_lower_dbc", spectrum.lower_dbc);
    print(out, "spur_upper_dbc", spectrum.upper_dbc);
    print(out, "spur_dbc", spectrum.worst_dbc);
    print(out, "spur_edge_dbc", timing.dbc);
    print(out, "tie_amplitude_ps", timing.amplitude * 1e12);
    print(out, "tie_rms_ps", timing.tie_rms * 1e12);
    print(out, "reference_cycles", spectrum.reference_cycles);
    print(out, "sample_rate_ghz", spectrum.sample_rate * 1e-9);
}

void power_command(const Arguments& arguments, std::ostream& out)
{
    const Context context(arguments);
    const std::vector<double>& current = context.signal("current");
    const bool column = arguments.options.count("supply") > 0;
    if (column == (arguments.options.count("vdd") > 0))
        throw UsageError("power needs exactly one of --supply and --vdd");

    double power;
    double voltage;
    if (column) {
        const std::vector<double>& supply = context.signal("supply");
        power = average_power(context.wave.time, supply, current, context.window);
        voltage = time_average(context.wave.time, supply, context.window);
    } else {
        voltage = number_option(arguments, "vdd", 0.0);
        power = average_power(context.wave.time, voltage, current, context.window);
    }
    print(out, "power_mw", power * 1e3);
    print(out, "current_ma", -time_average(context.wave.time, current, context.window) * 1e3);
    print(out, "supply_v", voltage);
}

void worst_command(const Arguments& arguments, std::ostream& out)
{
    if (arguments.positional.size() < 2)
        throw UsageError("worst needs max, min or farthest and at least one value");
    const std::string& kind = arguments.positional.front();
    std::vector<double> values;
    for (std::size_t i = 1; i < arguments.positional.size(); ++i)
        values.push_back(parse_value(arguments.positional[i], "value"));

    if (kind == "max")
        print(out, "worst", largest(values));
    else if (kind == "min")
        print(out, "worst", smallest(values));
    else if (kind == "farthest")
        print(out, "worst", farthest(values, parse_value(required(arguments, "target"), "--target")));
    else
        throw UsageError("worst needs max, min or farthest, not '" + kind + "'");
}

}

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.empty()) {
        err << usage_text;
        return 2;
    }
    if (arguments.front() == "help" || arguments.front() == "--help" || arguments.front() == "-h") {
        out << usage_text;
        return 0;
    }

    std::ostringstream figures;
    try {
        const Arguments parsed = parse_arguments(arguments);
        if (parsed.command == "edges")
            edges_command(parsed, figures);
        else if (parsed.command == "freq")
            freq_command(parsed, figures);
        else if (parsed.command == "count")
            count_command(parsed, figures);
        else if (parsed.command == "phase")
            phase_command(parsed, figures);
        else if (parsed.command == "duty")
            duty_command(parsed, figures);
        else if (parsed.command == "spur")
            spur_command(parsed, figures);
        else if (parsed.command == "power")
            power_command(parsed, figures);
        else
            worst_command(parsed, figures);
    } catch (const UsageError& error) {
        err << "meas: " << error.what() << "\n" << "run 'meas help' for usage\n";
        return 2;
    } catch (const Error& error) {
        err << "meas " << arguments.front() << ": " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        err << "meas " << arguments.front() << ": " << error.what() << "\n";
        return 1;
    }

    // nothing is printed unless every figure was measured
    out << figures.str();
    return 0;
}

}
