#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace ilfd {

constexpr int code_count = 16;

// one step of the input: the code, the input frequency (0 holds the DCO stopped with
// its output high), the step's length, and the time left to settle before the check
struct Step {
    int code = 0;
    double frequency = 0.0;
    double length = 0.0;
    double settle = 0.0;
};

// divide is n when every output cycle of the check holds exactly n input cycles at a
// steady phase, 0 otherwise. input is measured on inj, output on the ILFD's out.
struct StepResult {
    Step step;
    double input = 0.0;
    double output = 0.0;
    int divide = 0;
    double phase_spread = 0.0;
};

struct LockRange {
    int code = 0;
    double free_running = 0.0;
    double low = 0.0;
    double high = 0.0;
    // true when the edge is the last step tried, so the range reaches at least that far
    bool low_open = false;
    bool high_open = false;
    double centre() const { return (low + high) / 2; }
    double half_range() const { return (high - low) / 2; }
    // free-running frequency against the lock-range centre, in half ranges
    double centre_offset() const { return (2 * free_running - centre()) / half_range(); }
};

// the dco's output stage (the two inverters behind its out port), copied from the corner's
// netlist as subcircuit ilfd_drive (in out VDD VSS), so the ILFD sees the DCO's own edges
std::string drive_stage(const bench::Corner& corner);

// the two inverters behind an input port of a cell, the MOS capacitors on the second one's
// output and the wire loads, copied from the corner's netlist as subcircuit name (port VDD VSS)
std::string input_stages(const bench::Corner& corner, const std::string& cell, const std::string& port,
                         const std::string& name);

// the clock buffer at the front of tspc_div, as subcircuit ilfd_divider_input (clk VDD VSS)
std::string divider_input(const bench::Corner& corner);

// what the ILFD's out drives: the whole tspc_div at N2 = 16, or only its clock buffer.
// the divider is 227 transistors, nine tenths of a step run's device evaluations, while
// its flops sit behind the buffer and the ILFD's own output stage
enum class Load { divider, divider_input };

// .ic line for an ILFD instance xilfd whose input net is inj: the coupling capacitors start
// charged to the gate bias against the average of inj (vdd with the dco stopped, half of
// it running), so the gates need not settle; a short run of the bias branch gives the bias
std::string initial_conditions(const bench::Corner& corner, const std::string& stem, bool stopped);

// the ILFD driven through the DCO's output stage from a phase-continuous stimulus,
// stepped through the given codes and frequencies in one transient
std::vector<StepResult> run_steps(const bench::Corner& corner, const std::string& stem, const std::vector<Step>& steps,
                                  Load load);

// one step judged from the rising edges of the input and the output within a window; a
// running step whose input has fewer than two edges there is a failure
StepResult judge_step(const Step& step, const std::vector<double>& input_edges,
                      const std::vector<double>& output_edges, meas::Window window);

// free-running frequency of every code with the DCO stopped
std::vector<double> free_running(const bench::Corner& corner, Load load, const std::string& stem = "ilfd_free");

// lowest and highest input at which each listed code divides by exactly 2. Three rounds,
// each one transient over all codes: probes 28 % either side of twice the free-running
// frequency, then 5 % further out until an edge is passed, then halvings. An edge 28 to
// 38 % out is found to within 2.5 or 5 % of twice the free-running frequency, others more
// coarsely, and every edge is reported on its locked side.
std::vector<LockRange> lock_ranges(const bench::Corner& corner, const std::vector<int>& codes,
                                   const std::vector<double>& free_running, Load load,
                                   const std::string& stem = "ilfd_lock");

// the band, with fractions, at which the dco runs at a frequency, from a table of band
// frequencies; log frequency is interpolated linearly between bands
double band_of(const std::vector<double>& table, double frequency);

// the code a 4-bit SAR keeps for a target input: binary search of the free-running
// frequency against half the target, then the neighbour above if it is closer
int sar_code(const std::vector<double>& free_running, double target);

// how far the lock range extends beyond an input on both sides, in percent of the input
double margin_pct(const LockRange& range, double input);

// best code's margin at every input from low to high, worst over the inputs
double worst_margin_pct(const std::vector<LockRange>& ranges, double low, double high, double* worst_input = nullptr);

}
