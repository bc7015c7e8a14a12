#pragma once

#include "bench.hpp"
#include "edge_noise.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace bench {

constexpr int dtc_codes = 1024;
constexpr int dtc_bits = 10;

struct DtcFigures {
    std::vector<double> delay;   // every code's delay, ref_in to the DTC's output, in seconds
    double lsb = 0.0;            // (delay[1023] - delay[0]) / 1023
    double range = 0.0;
    bool monotonic = false;
    double dnl_max = 0.0;        // in LSB
    double inl_max = 0.0;        // in LSB, against the end-point line
    double bow_line = 0.0;       // peak residual after a best-fit line, seconds
    double bow_parabola = 0.0;   // peak residual after a best-fit parabola, seconds
    double noise = 0.0;          // rms delay noise at full code, seconds
    double power = 0.0;          // W at 250 MHz
    std::vector<int> simulated;  // the codes whose delay comes from a transient, the rest are built
    std::vector<std::pair<int, double>> steps; // code and simulated step from the code below, seconds
    double smallest_step = 0.0;  // smallest of steps
    double load_offset = 0.0;    // full code with the real load less full code on the bench load
    double additivity = 0.0;     // largest built less simulated delay over the simulated codes
};

// the curve's analysis alone: lsb, range, monotonic, dnl, inl and the bows of a curve of
// dtc_codes delays. throws Failure on a curve of another length or with a value that is not finite
void analyse_dtc(DtcFigures& figures);

// the codes that the curve deck simulates, and every code's delay built from them: each segment of
// 128 codes between its two simulated ends, shaped by the weights of bits 0 to 6 (code 2^k less
// code 0). throws Failure when a code it needs is missing
std::vector<int> dtc_curve_codes();
std::vector<double> build_dtc_curve(const std::map<int, double>& simulated);

// refbuf, the dtc with the bench's fixed mismatch seed and, as its load, the tdc's stop input and
// the lock window's ref input. stem names the run's files, so another bench can call it beside
// its own decks
DtcFigures measure_dtc(const Corner& corner, const std::string& stem = "dtc");

// the curve alone, and with nodes set also the noise (each path node's share in nodes) and power
DtcFigures measure_dtc_curve(const Corner& corner, const std::string& stem, std::vector<NodeNoise>* nodes);

// transistor and varactor instances of the dtc cell in the corner's netlist
int dtc_instances(const Corner& corner);

// the # lines that say which codes were simulated and how the rest were built
std::string describe(const DtcFigures& figures);

}
