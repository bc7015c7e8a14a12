#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace bench {

// offsets are the 50% crossing of ref_in less that of div, in seconds
struct TdcFigures {
    double setpoint = 0.0;       // offset at the middle of the reading of 8
    double step = 0.0;           // tap delay, from the slope of the readings inside the line
    double window_centre = 0.0;  // offset at the middle of in1
    double dt = 0.0;             // half width of in1
    double dt2 = 0.0;            // half width of in2
    double window_centre2 = 0.0; // offset at the middle of in2
    double drive_delay = 0.0;    // div's 50% crossing after the middle of its source edge
    double dtc_lag = 0.0;        // the DTC's delay from ref to ref_d at the held code
    std::vector<double> offsets; // every sample, by offset
    std::vector<int> readings;
    std::vector<int> in1;
    std::vector<int> in2;
};

// one sample of the transfer: the offset, the ones counted, the window outputs and the delay
// of the bench's div driver
struct TdcSample {
    double offset = 0.0;
    int reading = 0;
    int in1 = 0;
    int in2 = 0;
    double drive_delay = 0.0;
};

// step and set point from a straight-line fit over the readings inside the line (1 to 15),
// window edges halfway between the samples on either side; samples in any order. throws
// Failure with fewer than four readings inside the line, a reading that falls with the
// offset, or a window output with no high run inside the samples
TdcFigures analyse_tdc(const std::vector<TdcSample>& samples);

// refbuf, dtc, tdc and ld_window at the corner as the loop wires them, the DTC at the
// logic's integer-mode code, ref_in from 100 Ohm with 30 ps edges and div through two bench
// inverters. three transients in stem's files: the DTC's delay on one edge, a coarse
// staircase of offsets, then samples around the set point and the four window edges. the
// offsets include the DTC's delay at that code
TdcFigures measure_tdc(const Corner& corner, const std::string& stem = "tdc");

// one sample of the history search as one sampler saw it: the sampler (0 to 15 the TDC's taps,
// 16 to 19 the window's qa1, qb1, qa2 and qb2), its decision at the sample before, the offset
// and its decision there. every sampler decides 1 above its threshold
struct HistoryProbe {
    int sampler = 0;
    int previous = 0;
    double offset = 0.0;
    int decision = 0;
};

constexpr int history_samplers = 20;

// thresholds after a decision of 0 and after a decision of 1, by sampler, and the largest
// shift between them among the taps and among the window's edges
struct TdcHistory {
    std::vector<double> after_zero;
    std::vector<double> after_one;
    double tdc_shift = 0.0;
    double window_shift = 0.0;
    double resolution = 0.0;
};

// each threshold lies between the highest offset decided 0 and the lowest decided 1 after the
// same previous decision, and is placed halfway. throws Failure when a threshold has no
// decision on one side, when a 0 lies above a 1, or when the two are further apart than
// resolution
TdcHistory analyse_history(const std::vector<HistoryProbe>& probes, double resolution);

// every sampler's threshold after a decision of 0 and of 1, by bisection from the transfer's
// figures: one transient an iteration, in which an ascending and a descending run of probes
// each probe every sampler once, so the sample before each probe sets its previous decision
TdcHistory measure_tdc_history(const Corner& corner, const TdcFigures& start, const std::string& stem = "tdc_history");

// the deck lines that the loop's decks share: .options for the TDC's small nodes
std::string tdc_options();

// refbuf, dtc, tdc and ld_window with their wire loads, driven by ref_in and div. the DTC's
// code lines dtc0 to dtc9 are held through 1 kOhm at dtc_integer_code, or left to the deck
// when the logic drives them
std::string phase_detector(const Corner& corner, bool code_from_logic = false);

// the DTC code of the logic in integer mode with the dither off at N2 = 16, from the
// wrapper's parameter defaults
int dtc_integer_code(const Corner& corner);
int dtc_integer_code(const std::string& wrapper_source);

// the first edge of `to` after the first edge of `from` at or after `after`; a Failure when
// either is missing or the delay exceeds longest
double first_delay(const std::vector<double>& from, const std::vector<double>& to, double after, double longest);

}
