#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>

namespace model {

namespace {

double parse_number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

struct Field {
    std::vector<double>* list = nullptr;
    double* value = nullptr;
    int* integer = nullptr;
    std::string* text = nullptr;
    std::size_t size = 0;
    bool optional = false;
};

// the per-block edge noise, which files written before it was measured do not hold
std::vector<std::pair<std::string, double*>> block_jitters(Blocks& b)
{
    return {{"refbuf_jitter_s", &b.refbuf_jitter},
            {"tdc_jitter_s", &b.tdc_jitter},
            {"ilfd_jitter_s", &b.ilfd_jitter},
            {"divider_jitter_s", &b.divider_jitter}};
}

std::map<std::string, Field> fields(Blocks& b)
{
    std::map<std::string, Field> map;
    map["corner"] = {nullptr, nullptr, nullptr, &b.corner, 1};
    map["band_step_codes"] = {nullptr, nullptr, &b.band_step_codes, nullptr, 1};
    map["band_fine0_hz"] = {&b.band_fine0, nullptr, nullptr, nullptr, bands};
    map["band_fine255_hz"] = {&b.band_fine255, nullptr, nullptr, nullptr, bands};
    map["table_band"] = {nullptr, nullptr, &b.table_band, nullptr, 1};
    map["table_codes"] = {&b.table_codes, nullptr, nullptr, nullptr, 0};
    map["table_hz"] = {&b.table_frequencies, nullptr, nullptr, nullptr, 0};
    map["noise_carrier_hz"] = {nullptr, &b.noise_carrier, nullptr, nullptr, 1};
    map["thermal_dbc_1mhz"] = {nullptr, &b.thermal_dbc_1mhz, nullptr, nullptr, 1};
    map["flicker_corner_hz"] = {nullptr, &b.flicker_corner, nullptr, nullptr, 1};
    map["ilfd_free_hz"] = {&b.ilfd_free, nullptr, nullptr, nullptr, ilfd_codes};
    map["ilfd_half_low_hz"] = {&b.ilfd_half_low, nullptr, nullptr, nullptr, ilfd_codes};
    map["ilfd_half_high_hz"] = {&b.ilfd_half_high, nullptr, nullptr, nullptr, ilfd_codes};
    map["ilfd_third_low_hz"] = {&b.ilfd_third_low, nullptr, nullptr, nullptr, ilfd_codes};
    map["ilfd_third_high_hz"] = {&b.ilfd_third_high, nullptr, nullptr, nullptr, ilfd_codes};
    map["tdc_step_s"] = {nullptr, &b.tdc_step, nullptr, nullptr, 1};
    map["tdc_setpoint_s"] = {nullptr, &b.tdc_setpoint, nullptr, nullptr, 1};
    map["window_centre_s"] = {nullptr, &b.window_centre, nullptr, nullptr, 1};
    map["window_dt_s"] = {nullptr, &b.window_dt, nullptr, nullptr, 1};
    map["window_dt2_s"] = {nullptr, &b.window_dt2, nullptr, nullptr, 1};
    map["edge_jitter_s"] = {nullptr, &b.edge_jitter, nullptr, nullptr, 1};
    map["dtc_delay_s"] = {&b.dtc_delay, nullptr, nullptr, nullptr, dtc_codes};
    map["dtc_noise_s"] = {nullptr, &b.dtc_noise, nullptr, nullptr, 1};
    for (const auto& [key, value] : block_jitters(b))
        map[key] = {nullptr, value, nullptr, nullptr, 1, true};
    return map;
}

// linear in period between the table entries around the code
double period_at(const std::vector<double>& codes, const std::vector<double>& frequencies, double code)
{
    const auto above = std::lower_bound(codes.begin() + 1, codes.end() - 1, code);
    const std::size_t i = above - codes.begin();
    const double t0 = 1.0 / frequencies[i - 1], t1 = 1.0 / frequencies[i];
    return t0 + (code - codes[i - 1]) / (codes[i] - codes[i - 1]) * (t1 - t0);
}

}

Blocks parse_blocks(std::istream& input, const std::string& source)
{
    Blocks blocks;
    auto map = fields(blocks);
    std::map<std::string, bool> seen;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string key, equals, word;
        if (!(words >> key))
            continue;
        if (!(words >> equals) || equals != "=")
            throw Error(where + ": expected 'name = value'");
        const auto field = map.find(key);
        if (field == map.end())
            throw Error(where + ": unknown name '" + key + "'");
        if (seen[key])
            throw Error(where + ": '" + key + "' given twice");
        seen[key] = true;
        std::vector<std::string> values;
        while (words >> word)
            values.push_back(word);
        const Field& f = field->second;
        if (values.empty())
            throw Error(where + ": '" + key + "' has no value");
        if (f.text) {
            if (values.size() != 1)
                throw Error(where + ": '" + key + "' takes one word");
            *f.text = values[0];
        } else if (f.list) {
            if (f.size && values.size() != f.size)
                throw Error(where + ": '" + key + "' needs " + std::to_string(f.size) + " values, has " +
                            std::to_string(values.size()));
            for (const auto& v : values)
                f.list->push_back(parse_number(v, where));
        } else {
            if (values.size() != 1)
                throw Error(where + ": '" + key + "' takes one value");
            const double v = parse_number(values[0], where);
            if (f.integer) {
                if (v != std::floor(v))
                    throw Error(where + ": '" + key + "' must be a whole number");
                *f.integer = static_cast<int>(v);
            } else {
                *f.value = v;
            }
        }
    }
    if (input.bad())
        throw Error(source + ": read error");
    for (const auto& [key, field] : map)
        if (!seen[key] && !field.optional)
            throw Error(source + ": '" + key + "' is missing");
    int given = 0;
    for (const auto& [key, value] : block_jitters(blocks))
        given += seen[key] ? 1 : 0;
    if (given != 0 && given != 4)
        throw Error(source + ": the block edge noise needs all four of refbuf, tdc, ilfd and divider, or none");
    check_blocks(blocks);
    return blocks;
}

Blocks read_blocks(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    return parse_blocks(file, path);
}

void write_blocks(const Blocks& b, std::ostream& out)
{
    const auto old = out.precision(10);
    auto list = [&](const char* key, const std::vector<double>& values) {
        out << key << " =";
        for (double v : values)
            out << " " << v;
        out << "\n";
    };
    out << "corner = " << b.corner << "\n";
    out << "band_step_codes = " << b.band_step_codes << "\n";
    list("band_fine0_hz", b.band_fine0);
    list("band_fine255_hz", b.band_fine255);
    out << "table_band = " << b.table_band << "\n";
    list("table_codes", b.table_codes);
    list("table_hz", b.table_frequencies);
    out << "noise_carrier_hz = " << b.noise_carrier << "\n";
    out << "thermal_dbc_1mhz = " << b.thermal_dbc_1mhz << "\n";
    out << "flicker_corner_hz = " << b.flicker_corner << "\n";
    list("ilfd_free_hz", b.ilfd_free);
    list("ilfd_half_low_hz", b.ilfd_half_low);
    list("ilfd_half_high_hz", b.ilfd_half_high);
    list("ilfd_third_low_hz", b.ilfd_third_low);
    list("ilfd_third_high_hz", b.ilfd_third_high);
    out << "tdc_step_s = " << b.tdc_step << "\n";
    out << "tdc_setpoint_s = " << b.tdc_setpoint << "\n";
    out << "window_centre_s = " << b.window_centre << "\n";
    out << "window_dt_s = " << b.window_dt << "\n";
    out << "window_dt2_s = " << b.window_dt2 << "\n";
    out << "refbuf_jitter_s = " << b.refbuf_jitter << "\n";
    out << "tdc_jitter_s = " << b.tdc_jitter << "\n";
    out << "ilfd_jitter_s = " << b.ilfd_jitter << "\n";
    out << "divider_jitter_s = " << b.divider_jitter << "\n";
    out << "edge_jitter_s = " << b.edge_jitter << "\n";
    list("dtc_delay_s", b.dtc_delay);
    out << "dtc_noise_s = " << b.dtc_noise << "\n";
    out.precision(old);
}

void check_blocks(const Blocks& b)
{
    auto positive = [](const std::vector<double>& values, const char* name) {
        for (double v : values)
            if (!(v > 0))
                throw Error(std::string(name) + " holds a value that is not positive");
    };
    if (b.band_step_codes < 16 || b.band_step_codes > 255)
        throw Error("band_step_codes must be 16 to 255");
    if (b.band_fine0.size() != bands || b.band_fine255.size() != bands)
        throw Error("the band table needs 32 bands");
    positive(b.band_fine0, "band_fine0_hz");
    positive(b.band_fine255, "band_fine255_hz");
    for (int k = 0; k < bands; ++k) {
        if (!(b.band_fine255[k] > b.band_fine0[k]))
            throw Error("band " + std::to_string(k) + ": fine 255 is not above fine 0");
        if (k && !(b.band_fine0[k] > b.band_fine0[k - 1]))
            throw Error("band " + std::to_string(k) + " is not above band " + std::to_string(k - 1));
    }
    if (b.table_band < 0 || b.table_band >= bands)
        throw Error("table_band must be 0 to 31");
    if (b.table_codes.size() < 2 || b.table_codes.size() != b.table_frequencies.size())
        throw Error("the fine table needs at least two codes, each with a frequency");
    if (b.table_codes.front() != 0 || b.table_codes.back() != fine_codes - 1)
        throw Error("the fine table must run from code 0 to code 255");
    positive(b.table_frequencies, "table_hz");
    for (std::size_t k = 1; k < b.table_codes.size(); ++k)
        if (!(b.table_codes[k] > b.table_codes[k - 1]))
            throw Error("the fine table's codes do not rise at entry " + std::to_string(k));
    // a fine step of the wrong sign at a carry is the DCO's own DNL and is simulated as it is
    if (!(b.table_frequencies.back() > b.table_frequencies.front()))
        throw Error("the fine table does not rise from code 0 to code 255");
    if (!(b.noise_carrier > 0) || !(b.thermal_dbc_1mhz < 0) || !(b.flicker_corner >= 0))
        throw Error("the DCO noise needs a carrier, a level below 0 dBc/Hz and a flicker corner");
    positive(b.ilfd_free, "ilfd_free_hz");
    positive(b.ilfd_half_low, "ilfd_half_low_hz");
    for (int k = 0; k < ilfd_codes; ++k) {
        if (!(b.ilfd_half_high[k] > b.ilfd_half_low[k]))
            throw Error("ilfd code " + std::to_string(k) + ": empty divide-by-2 range");
        if (b.ilfd_third_high[k] < b.ilfd_third_low[k] || b.ilfd_third_low[k] < 0)
            throw Error("ilfd code " + std::to_string(k) + ": bad divide-by-3 range");
    }
    if (!(b.tdc_step > 0.5e-12 && b.tdc_step < 50e-12))
        throw Error("tdc_step_s must lie between 0.5 and 50 ps");
    if (!(std::fabs(b.tdc_setpoint) < reference_period / 2))
        throw Error("tdc_setpoint_s must lie within half a reference period");
    if (!(b.window_dt > 0 && b.window_dt2 > b.window_dt && b.window_dt2 < reference_period / 4))
        throw Error("the lock window needs 0 < dT < 2dT under a quarter period");
    if (!(b.edge_jitter >= 0 && b.edge_jitter < 10e-12))
        throw Error("edge_jitter_s must lie between 0 and 10 ps");
    double power = 0.0;
    const std::pair<const char*, double> parts[] = {{"refbuf_jitter_s", b.refbuf_jitter},
                                                    {"tdc_jitter_s", b.tdc_jitter},
                                                    {"ilfd_jitter_s", b.ilfd_jitter},
                                                    {"divider_jitter_s", b.divider_jitter}};
    for (const auto& [key, value] : parts) {
        if (!(value >= 0 && value < 10e-12))
            throw Error(std::string(key) + " must lie between 0 and 10 ps");
        power += value * value;
    }
    if (power > 0 && std::fabs(std::sqrt(power) - b.edge_jitter) > 1e-3 * b.edge_jitter)
        throw Error("edge_jitter_s is not the sum in power of the block edge noise");

    // a step of the wrong sign inside the curve is the DTC's own DNL and is simulated as it is
    if (b.dtc_delay.size() != dtc_codes)
        throw Error("the DTC curve needs " + std::to_string(dtc_codes) + " codes, has " +
                    std::to_string(b.dtc_delay.size()));
    positive(b.dtc_delay, "dtc_delay_s");
    const double range = b.dtc_delay.back() - b.dtc_delay.front();
    if (!(range > 0))
        throw Error("the DTC curve does not rise from code 0 to code 1023");
    if (!(range < reference_period / 2))
        throw Error("the DTC's range must lie within half a reference period");
    if (!(b.dtc_noise >= 0 && b.dtc_noise < 10e-12))
        throw Error("dtc_noise_s must lie between 0 and 10 ps");
}

// the band's period moves with the fine code as the table's period does at its own band
double dco_frequency(const Blocks& b, int band, double fine)
{
    band = std::clamp(band, 0, bands - 1);
    fine = std::clamp(fine, 0.0, fine_codes - 1.0);
    const auto& codes = b.table_codes;
    const auto& table = b.table_frequencies;
    if (band == b.table_band)
        return 1.0 / period_at(codes, table, fine);
    const double t0 = period_at(codes, table, 0), t1 = period_at(codes, table, fine_codes - 1);
    const double shape = (period_at(codes, table, fine) - t0) / (t1 - t0);
    const double b0 = 1.0 / b.band_fine0[band], b1 = 1.0 / b.band_fine255[band];
    return 1.0 / (b0 + shape * (b1 - b0));
}

double fine_gain(const Blocks& b, int band, double fine)
{
    const double low = std::clamp(fine - 0.5, 0.0, fine_codes - 2.0);
    return dco_frequency(b, band, low + 1.0) - dco_frequency(b, band, low);
}

// in bands, as band + (fine - 128) / W at the band whose fine code comes nearest mid range
double band_of_frequency(const Blocks& b, double frequency)
{
    double best = 0.0, best_distance = 1e9;
    for (int band = 0; band < bands; ++band) {
        double low = 0.0, high = fine_codes - 1.0;
        if (frequency <= dco_frequency(b, band, low))
            high = low;
        else if (frequency >= dco_frequency(b, band, high))
            low = high;
        for (int k = 0; k < 40 && high - low > 1e-6; ++k) {
            const double mid = (low + high) / 2;
            (dco_frequency(b, band, mid) < frequency ? low : high) = mid;
        }
        const double fine = (low + high) / 2;
        const double f = dco_frequency(b, band, fine);
        const double distance = std::fabs(fine - 128.0) + (std::fabs(f / frequency - 1) > 1e-6 ? 1e6 : 0.0);
        if (distance < best_distance) {
            best_distance = distance;
            best = band + (fine - 128.0) / b.band_step_codes;
        }
    }
    if (best_distance >= 1e6)
        throw Error("no band holds " + std::to_string(frequency / 1e9) + " GHz");
    return best;
}

IlfdMode ilfd_mode(const Blocks& b, int code, double dco)
{
    code = std::clamp(code, 0, ilfd_codes - 1);
    if (dco >= b.ilfd_half_low[code] && dco <= b.ilfd_half_high[code])
        return IlfdMode::half;
    if (b.ilfd_third_high[code] > 0 && dco >= b.ilfd_third_low[code] && dco <= b.ilfd_third_high[code])
        return IlfdMode::third;
    return IlfdMode::free_running;
}

// thermal noise falls as 1/f^2 and flicker as 1/f^3 below its corner. at a fixed
// jitter per cycle the level scales as the carrier squared
double dco_noise(const Blocks& b, double carrier, double offset, bool thermal, bool flicker)
{
    const double scale = (carrier / b.noise_carrier) * (carrier / b.noise_carrier);
    const double base = std::pow(10.0, b.thermal_dbc_1mhz / 10) * (1e6 / offset) * (1e6 / offset) * scale;
    return (thermal ? base : 0.0) + (flicker ? base * b.flicker_corner / offset : 0.0);
}

// -140 dBc/Hz at 10 kHz falling to -155 dBc/Hz at 1 MHz, flat above
double reference_noise(double offset)
{
    const double decades = std::log10(std::max(offset, 1.0) / 1e4);
    const double dbc = offset >= 1e6 ? -155.0 : -140.0 - 7.5 * decades;
    return std::pow(10.0, dbc / 10);
}

}
