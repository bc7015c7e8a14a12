#pragma once

#include <complex>
#include <cstdint>
#include <functional>
#include <iosfwd>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

// every figure that cannot be made throws this
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the loop did not hold lock where a run needed it: a figure of the design, not a
// failed simulation
struct NoLock : Error {
    using Error::Error;
};

constexpr double reference_frequency = 250e6;
constexpr double reference_period = 1.0 / reference_frequency;
constexpr int bands = 32;
constexpr int fine_codes = 256;
constexpr int ilfd_codes = 16;
constexpr int dtc_codes = 1024;

// block figures at one corner, as the block benches measure them
struct Blocks {
    std::string corner;

    // dco: every band at fine 0 and 255, a fine table at one band, W, noise
    int band_step_codes = 0;
    std::vector<double> band_fine0;
    std::vector<double> band_fine255;
    int table_band = -1;
    std::vector<double> table_codes;
    std::vector<double> table_frequencies;
    double noise_carrier = 0.0;
    double thermal_dbc_1mhz = 0.0;
    double flicker_corner = 0.0;

    // ilfd: free-running output frequency of each code, and the DCO frequencies
    // that each code divides by 2 and by 3
    std::vector<double> ilfd_free;
    std::vector<double> ilfd_half_low;
    std::vector<double> ilfd_half_high;
    std::vector<double> ilfd_third_low;
    std::vector<double> ilfd_third_high;

    // tdc and lock window, times in seconds, with the set point as ref after div
    double tdc_step = 0.0;
    double tdc_setpoint = 0.0;
    double window_centre = 0.0;
    double window_dt = 0.0;
    double window_dt2 = 0.0;

    // rms timing noise that each block adds to one comparison of div's edge with ref's
    // edge, and their sum in power, which the loop draws from. a file without the block
    // figures reads them as zero and keeps its sum as written
    double refbuf_jitter = 0.0;
    double tdc_jitter = 0.0;
    double ilfd_jitter = 0.0;
    double divider_jitter = 0.0;
    double edge_jitter = 0.0;

    // dtc: delay of every code from ref_in to its output, and rms delay noise at full code
    std::vector<double> dtc_delay;
    double dtc_noise = 0.0;
};

Blocks parse_blocks(std::istream& input, const std::string& source);
Blocks read_blocks(const std::string& path);
void write_blocks(const Blocks& blocks, std::ostream& output);
void check_blocks(const Blocks& blocks);

// dco and ilfd behaviour
double dco_frequency(const Blocks& blocks, int band, double fine);
double fine_gain(const Blocks& blocks, int band, double fine);
double band_of_frequency(const Blocks& blocks, double frequency);
enum class IlfdMode { free_running, half, third };
IlfdMode ilfd_mode(const Blocks& blocks, int code, double dco);

// single-sideband phase noise of the DCO at its carrier, and of the reference, in 1/Hz
double dco_noise(const Blocks& blocks, double carrier, double offset, bool thermal, bool flicker);
double reference_noise(double offset);

// gains at N2 = 16 in fine codes per TDC step times 2^8, scaled as 1/N2 by the logic
struct Gains {
    int kp_at_16 = 0;
    int ki_at_16 = 0;
};

// linear loop per reference cycle with one cycle of latency:
// L(z) = z^-2 (alpha + beta / (1 - z^-1)) / (1 - z^-1)
struct LinearLoop {
    double alpha = 0.0;
    double beta = 0.0;
};

LinearLoop linear_loop(const Blocks& blocks, const Gains& gains, int n2, int band, double fine);
std::complex<double> open_loop(const LinearLoop& loop, double frequency);
std::complex<double> closed_loop(const LinearLoop& loop, double frequency);
double damping(const LinearLoop& loop);

struct Response {
    double bandwidth = 0.0;
    double peaking_db = 0.0;
    bool settles = true;
};

Response response(const LinearLoop& loop);

// the same figures with no check of stability: bandwidth is half the reference
// frequency when the gain never falls 3 dB, and settles says whether the step dies out
Response unit_circle_response(const LinearLoop& loop);

// the linear loop at the band and fine code that hold 2 N2 f_ref
LinearLoop channel_loop(const Blocks& blocks, const Gains& gains, int n2);

std::vector<double> linear_step(const LinearLoop& loop, double step, int cycles);

// least-squares fit of alpha and beta to a phase-step response: error[k] is the
// divided clock's lateness against the set point at the k-th edge after a step of size step
LinearLoop fit_step(const std::vector<double>& error, double step);

// spectra and jitter
std::vector<std::complex<double>> fft(std::vector<std::complex<double>> data, bool inverse = false);

// one-sided power spectral density of samples taken at sample_rate, Welch with Hann
// windows of segment samples, half overlapped
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};

Spectrum welch(const std::vector<double>& samples, double sample_rate, std::size_t segment);
double integrate(const Spectrum& spectrum, double low, double high);
double rms_jitter(const std::vector<double>& samples, double sample_rate, double low, double high,
                  std::size_t segment);

// one-sided power spectral density of one FFT over the whole record, four-term Blackman-Harris
// window, for a record whose length is a power of two
Spectrum periodogram(const std::vector<double>& samples, double sample_rate);

// the largest discrete tone between low and high in the periodogram. a tone is a peak that is
// the largest bin within its main lobe and stands tone_margin_db above the floor, the geometric
// mean of the median densities of the tone_floor_bins bins on either side beyond the lobe. its
// power is the density above the floor summed over the lobe, and its frequency the lobe's
// power-weighted centre
constexpr double tone_margin_db = 20.0;
constexpr int tone_lobe_bins = 5;
constexpr int tone_floor_bins = 64;

// bound is the largest power summed over the main lobe of any peak in the band, floor
// included, the level that a tone hidden in the floor is taken not to exceed
struct Tone {
    bool found = false;
    double frequency = 0.0;
    double power = 0.0;
    double floor_density = 0.0;
    double bound = 0.0;
    double bound_frequency = 0.0;
};

Tone largest_tone(const Spectrum& periodogram, double low, double high);

// single-sideband level in dBc of a tone of the output's timing error, power in s^2, at carrier
double tone_dbc(double power, double carrier);

// stationary noise with a given one-sided density, by shaping white noise in frequency
std::vector<double> shaped_noise(const std::function<double(double)>& density, double sample_rate,
                                 std::size_t count, std::uint64_t seed);

// one-sided density of the output's timing error from one source, in s^2/Hz, as the
// loop shapes it. the densities keep a reference to blocks
struct NoiseSource {
    std::string source;
    std::function<double(double)> density;
};

std::vector<NoiseSource> noise_sources(const Blocks& blocks, const LinearLoop& loop, int n2, int band, double fine);

struct Contribution {
    std::string source;
    double jitter = 0.0;
};

std::vector<Contribution> jitter_breakdown(const Blocks& blocks, const LinearLoop& loop, int n2, int band,
                                           double fine, double low, double high);

// worst over channels
double worst_bandwidth(const std::vector<double>& values, double low, double high);
double largest(const std::vector<double>& values);

// first cycle from which the flag stays high for hold cycles, or -1
int lock_cycle(const std::vector<int>& flag, int hold);

// the loop logic, behind one interface so the simulator does not see Verilator
struct LogicInputs {
    bool rst_n = false;
    std::uint16_t q = 0x00ff;
    bool in1 = false;
    bool in2 = false;
    bool divq_i = false;
    bool divq_q = false;
    bool cmp_q = false;
};

struct LogicOutputs {
    int fine = 0;
    int band = 0;
    int ilfd_code = 0;
    int n = 0;
    bool sync = false;
    bool dco_en = false;
    int dcc_code = 0;
    bool det_chop = false;
    bool locked = false;
    bool cal_fail = false;
    int state = 0;
    // the code for the next reference edge, registered on ref's falling edge
    int dtc_code = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void rising(const LogicInputs& inputs) = 0;
    virtual void falling(const LogicInputs& inputs) = 0;
    virtual void write_register(int address, int data) = 0;
    virtual int read_register(int address) = 0;
    virtual LogicOutputs outputs() const = 0;
};

// the Verilated hcg_ctrl with the parameters it was built with
std::unique_ptr<Logic> verilated_logic();

// hcg_ctrl built by Verilator at run time in folder, from root/rtl with the given -G
// options, and loaded as a library. each call of the factory makes a fresh instance
using LogicFactory = std::function<std::unique_ptr<Logic>()>;
LogicFactory built_logic(const std::string& folder, const std::string& root,
                         const std::vector<std::string>& parameters);

// the loop around the logic, one reference cycle a step
struct Sources {
    bool dco_thermal = false;
    bool dco_flicker = false;
    bool reference = false;
    bool edges = false;
    bool dtc = false;
};

struct RunOptions {
    int n2 = 16;
    double start_phase = 0.0;
    int map_offset = 0;
    bool write_map_offset = false;
    Gains gains;
    bool write_gains = false;
    double drift = 0.0;
    double drift_start = 0.0;
    Sources sources;
    std::uint64_t seed = 1;
    int noise_cycles = 0;
    // a fault of the surroundings: from this relock on, counted from 0 in the order
    // the sequencer starts them, and until the logic counts a retry, the ILFD divides
    // by 3 from the low end of its divide-by-2 range to 1.5 times its high end. -1
    // leaves every relock alone
    int third_relock = -1;
    // the TDC dithered through the DTC, and the code that the logic puts out with the dither
    // off, against whose delay every reference edge is taken
    bool dither = true;
    int dtc_centre = -1;
};

struct CycleRecord {
    int cycle = 0;
    double time = 0.0;
    double error = 0.0;
    double output_error = 0.0;
    LogicOutputs logic;
    IlfdMode ilfd = IlfdMode::free_running;
    double dco = 0.0;
    bool third_forced = false;
};

class Loop {
public:
    Loop(const Blocks& blocks, Logic& logic, const RunOptions& options);
    void reset(int cycles);
    CycleRecord step();

    // moves every reference edge after the next one, because the loop has already
    // been advanced to the next
    void shift_reference(double delay);
    void set_drift(double drift);

private:
    void advance(double interval, double noise);
    LogicInputs sample();
    double noise_shift() const;
    double sample_shift() const;

    const Blocks& blocks_;
    Logic& logic_;
    RunOptions options_;
    std::vector<double> dco_noise_;
    std::vector<double> reference_noise_;
    std::vector<double> edge_noise_;
    std::vector<double> dtc_noise_;
    double dtc_centre_delay_ = 0.0;
    int dtc_code_ = 0;
    int cycle_ = 0;
    double time_ = 0.0;
    double reference_shift_ = 0.0;
    double dco_phase_ = 0.0;
    double ilfd_phase_ = 0.0;
    double div_phase_ = 0.0;
    double div_rate_ = 0.0;
    double dco_ = 0.0;
    double f_carrier_ = 0.0;
    IlfdMode mode_ = IlfdMode::free_running;
    LogicOutputs out_;
    int relocks_ = 0;
    int last_state_ = 0;
    bool retried_ = false;
    bool third_forced_ = false;
};

// KP_AT_16 and KI_AT_16 as the Verilated hcg_ctrl reads them back after reset
Gains reset_gains();

// r, the DTC's LSB in TDC steps, as the Verilated hcg_ctrl reads it back after reset
double reset_ratio();

// codes of a run that starts in track, with the gains at N2 = 16
struct Presets {
    int n2 = 16;
    int band = 0;
    int fine = 0;
    int ilfd_code = 0;
    Gains gains = reset_gains();
};

// the divided clock's error against the set point (reference edge less divided edge less
// set point, so negative while div is late) at each of cycles reference edges, starting
// at the first edge whose TDC sample the filter reads, where div is put step late. the
// logic is hcg_ctrl built with TRACK_AT_RESET and the presets in folder, from the
// sources under root, so the loop starts in track at the presets as the transistor run does
std::vector<double> phase_step_response(const Blocks& blocks, const Presets& presets, int cycles, double step,
                                        const std::string& folder, const std::string& root);

// block figures for a run that stays on one band: the band's fine table, W, the TDC and
// lock window figures and the DTC's curve. every other band is the table's period shifted by
// W codes of the table's mean slope a band, every ILFD code divides the whole range by 2, and
// no source of noise is on. without a curve the DTC is a straight line whose LSB is the
// logic's reset ratio times the TDC step
Blocks one_band_blocks(int band, const std::vector<double>& codes, const std::vector<double>& frequencies,
                       int band_step_codes, double tdc_step, double tdc_setpoint, double window_centre,
                       double window_dt, double window_dt2, const std::vector<double>& dtc_delay = {},
                       double dtc_noise = 0.0);
}
