#include "run.hpp"

#include <cmath>

namespace model {

namespace {

constexpr int track_state = 7;
constexpr int reset_cycles = 4;
constexpr int start_limit = 64;

// the edge at which the filter reads its first sample, and the error there. the shift
// moves every reference edge from two edges before that one, while the DCO already runs
// at its preset, so it moves that error by the same amount
std::pair<int, double> first_track_edge(const Blocks& blocks, Logic& logic, const RunOptions& options, int edge,
                                        double shift, std::vector<double>* errors, int cycles)
{
    Loop loop(blocks, logic, options);
    loop.reset(reset_cycles);
    for (int k = 0; k < start_limit; ++k) {
        const CycleRecord record = loop.step();
        if (k == edge - 2) {
            if (!record.logic.dco_en)
                throw Error("the DCO does not run two edges before track");
            loop.shift_reference(shift);
        }
        if (record.logic.state != track_state)
            continue;
        if (errors) {
            errors->push_back(record.error);
            while (static_cast<int>(errors->size()) < cycles)
                errors->push_back(loop.step().error);
        }
        return {k, record.error};
    }
    throw Error("the logic built with TRACK_AT_RESET does not reach its track state");
}

}

std::vector<double> phase_step_response(const Blocks& blocks, const Presets& presets, int cycles, double step,
                                        const std::string& folder, const std::string& root)
{
    if (cycles < 1)
        throw Error("the step response needs at least one cycle");
    check_blocks(blocks);
    const auto make = built_logic(folder, root,
                                  {"-GTRACK_AT_RESET=1", "-GN2_RESET=" + std::to_string(presets.n2),
                                   "-GBAND_PRESET=" + std::to_string(presets.band),
                                   "-GFINE_PRESET=" + std::to_string(presets.fine),
                                   "-GILFD_PRESET=" + std::to_string(presets.ilfd_code),
                                   "-GKP_AT_16=" + std::to_string(presets.gains.kp_at_16),
                                   "-GKI_AT_16=" + std::to_string(presets.gains.ki_at_16)});
    RunOptions options;
    options.n2 = presets.n2;
    options.dtc_centre = dither_off_code(*make(), presets.n2);

    // placement pass
    auto probe = make();
    const auto [edge, error] = first_track_edge(blocks, *probe, options, -1, 0.0, nullptr, 0);
    if (edge < 3)
        throw Error("the logic reaches track too soon to place the step");

    auto logic = make();
    std::vector<double> errors;
    const auto placed = first_track_edge(blocks, *logic, options, edge, -step - error, &errors, cycles);
    if (placed.first != edge || std::fabs(errors.front() + step) > 0.01e-12)
        throw Error("the placement pass did not put div " + std::to_string(step * 1e12) + " ps late");
    return errors;
}

Blocks one_band_blocks(int band, const std::vector<double>& codes, const std::vector<double>& frequencies,
                       int band_step_codes, double tdc_step, double tdc_setpoint, double window_centre,
                       double window_dt, double window_dt2, const std::vector<double>& dtc_delay, double dtc_noise)
{
    Blocks blocks;
    blocks.corner = "one band";
    blocks.band_step_codes = band_step_codes;
    blocks.table_band = band;
    blocks.table_codes = codes;
    blocks.table_frequencies = frequencies;
    if (codes.size() < 2 || codes.size() != frequencies.size() || !(frequencies.front() > 0))
        throw Error("the fine table needs at least two codes, each with a frequency");

    const double low = 1.0 / frequencies.front(), high = 1.0 / frequencies.back();
    const double per_band = (low - high) / (codes.back() - codes.front()) * band_step_codes;
    for (int k = 0; k < bands; ++k) {
        double t0 = low - (k - band) * per_band, t1 = high - (k - band) * per_band;
        // bands past the period's end keep shrinking by a fixed ratio instead
        if (!(t1 > 0.3 * high)) {
            t0 = blocks.band_fine0.back() > 0 ? 0.97 / blocks.band_fine0.back() : 0.3 * high;
            t1 = t0 * high / low;
        }
        blocks.band_fine0.push_back(1.0 / t0);
        blocks.band_fine255.push_back(1.0 / t1);
    }
    blocks.band_fine0[band] = frequencies.front();
    blocks.band_fine255[band] = frequencies.back();

    const double middle = 0.5 * (frequencies.front() + frequencies.back());
    blocks.noise_carrier = middle;
    blocks.thermal_dbc_1mhz = -300;
    blocks.flicker_corner = 0;
    blocks.ilfd_free.assign(ilfd_codes, middle / 2);
    blocks.ilfd_half_low.assign(ilfd_codes, 1e6);
    blocks.ilfd_half_high.assign(ilfd_codes, 1e12);
    blocks.ilfd_third_low.assign(ilfd_codes, 0.0);
    blocks.ilfd_third_high.assign(ilfd_codes, 0.0);
    blocks.tdc_step = tdc_step;
    blocks.tdc_setpoint = tdc_setpoint;
    blocks.window_centre = window_centre;
    blocks.window_dt = window_dt;
    blocks.window_dt2 = window_dt2;
    blocks.edge_jitter = 0;

    // with no curve the DTC is a line of r TDC steps a code, which the subtraction cancels exactly
    blocks.dtc_delay = dtc_delay;
    blocks.dtc_noise = dtc_noise;
    if (dtc_delay.empty()) {
        const double lsb = reset_ratio() * tdc_step;
        for (int code = 0; code < dtc_codes; ++code)
            blocks.dtc_delay.push_back(tdc_step + code * lsb);
    }
    check_blocks(blocks);
    return blocks;
}

}
