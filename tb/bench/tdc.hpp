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
