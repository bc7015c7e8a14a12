#pragma once

#include "model.hpp"

namespace model {

// register addresses of hcg_ctrl that the model writes
constexpr int register_n2 = 0x0;
constexpr int register_map_offset = 0x2;
constexpr int register_kp = 0x3;
constexpr int register_ki = 0x4;
constexpr int register_fd_gain = 0x5;
constexpr int register_band_gain = 0x6;
constexpr int register_status = 0x8;
constexpr int register_dtc_control = 0x7;
constexpr int register_ratio = 0xd;

// the value of register_dtc_control that turns the dither and r's update off
constexpr int dither_off = 0x0;

// register_ratio reads r in units of 2^-16
constexpr double ratio_unit = 65536.0;

constexpr int cold_start_cycles = 20000;

// every later run writes these gains to the register block instead of keeping the logic's own
void write_gains(const Gains& gains);

// the map_offset that centres the ILFD codes on these blocks' bands, a design aid only
int ideal_map_offset(const Blocks& blocks);

// reset values of the logic's registers, read back from hcg_ctrl as built
struct LogicConstants {
    int map_offset = 0;
    Gains gains;
    int fd_gain_at_16 = 0;
    int band_gain_at_16 = 0;
    double ratio = 0.0;
};

LogicConstants logic_constants();

// the gains every run uses: the written ones if any, else the logic's own
Gains gains_in_use(const LogicConstants& constants);

struct ColdStart {
    int lock_cycle = -1;
    bool cal_fail = false;
    int state = 0;
    int band = 0;
    int fine = 0;
    int ilfd_code = 0;
    double dco = 0.0;
    int retries = 0;
};

ColdStart cold_start(const Blocks& blocks, const RunOptions& options, int max_cycles);

// a cold start run twice: as it is, then with the ILFD dividing by 3 from the relock
// whose check ended the search in the first run until the logic counts a retry
struct RetryStart {
    ColdStart plain;
    ColdStart forced;
    int first_forced = -1;
    int forced_relocks = 0;
    int false_locks = 0;
    int retries = 0;
};

RetryStart retry_start(const Blocks& blocks, const RunOptions& options, int max_cycles);

// every cycle of one cold start, from the release of rst_n to after_lock cycles past the held lock
struct ColdStartTrace {
    std::vector<CycleRecord> records;
    int lock_cycle = -1;
};

ColdStartTrace cold_start_trace(const Blocks& blocks, const RunOptions& options, int max_cycles, int after_lock);

struct StepFit {
    std::vector<double> error;
    LinearLoop loop;
    Response response;
};

StepFit step_fit(const Blocks& blocks, int n2, int map_offset, const Gains* gains = nullptr);

// KP_AT_16 and KI_AT_16 for a bandwidth and damping at N2 = 16
struct GainSearch {
    Gains linear;
    Gains gains;
    StepFit fit;
};

GainSearch find_gains(const Blocks& blocks, double bandwidth, double zeta, int map_offset);

// output is the record the jitter is integrated from: the output's timing error at each
// reference edge, in seconds
struct JitterRun {
    double jitter = 0.0;
    int band = 0;
    int fine = 0;
    // r as the logic holds it at the end of the run
    double ratio = 0.0;
    std::vector<double> output;
};

JitterRun jitter_run(const Blocks& blocks, int n2, int map_offset, const Sources& sources, std::uint64_t seed,
                     bool dither = true);

// time-domain runs with every random source, with none, and with each alone, all on one seed,
// so a source alone draws the same sequence as in the run with every source, and the runs
// with every source and with none again with the dither off
struct SourceRun {
    std::string source;
    JitterRun run;
};

struct JitterSplit {
    JitterRun all;
    JitterRun none;
    std::vector<SourceRun> alone;
    JitterRun undithered_all;
    JitterRun undithered_none;
};

JitterSplit jitter_split(const Blocks& blocks, int n2, int map_offset, std::uint64_t seed);

// a in power less b in power, as a root that keeps the difference's sign
double power_difference(double a, double b);

struct DriftRun {
    bool lost_lock = false;
    int first_band = 0;
    int last_band = 0;
    int band_steps = 0;
    double worst_error = 0.0;
};

DriftRun drift_run(const Blocks& blocks, int map_offset, double drift, int cycles);

double simulated_seconds_per_microsecond();

// the DTC code that a fresh logic puts out at n2 with the dither off, the code every
// reference edge is taken against
int dither_off_code(Logic& logic, int n2);

// every figure of the model bench, as name = value lines and # comments; false when
// a part could not be made
bool report(const Blocks& blocks, std::ostream& out);

// text files for the datasheet's plots: one cold start at N2 = 16 (cold_start.txt) and the
// phase noise of each source of the jitter split (noise.txt), in folder
void write_plot_data(const Blocks& blocks, const std::string& folder);

}
