#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace bench {

// timing noise that one node adds to its edge, in seconds rms from 10 kHz to 125 MHz.
// weight is the node's share in its block's sum of squares
struct NodeNoise {
    std::string block;
    std::string net;
    double crossing = 0.0;
    double current = 0.0;
    double white = 0.0;
    double flicker = 0.0;
    double weight = 1.0;
    double jitter() const;
};

// timing noise that each block adds to the comparison of div's edge with ref's edge in one
// reference period, in seconds rms, and the nodes behind each figure
struct EdgeNoise {
    double refbuf = 0.0;
    double tdc_line = 0.0;
    double sampler = 0.0;
    double ilfd = 0.0;
    double divider = 0.0;
    std::vector<NodeNoise> nodes;
    NodeNoise sampler_detail;
    double seconds = 0.0;
    double tdc() const;
    double total() const;
};

// two transients, one of refbuf, tdc and ld_window at the set point and one of the ilfd
// locked to the dco's output stage at dco_frequency with code ilfd_code driving tspc_div,
// then .noise at bias points along every edge of the path with each node held at its
// transient voltage
EdgeNoise measure_edge_noise(const Corner& corner, int ilfd_code, double dco_frequency, double tdc_setpoint);

// the # lines that report the estimate, with a line for every node when nodes is set
std::string describe(const EdgeNoise& noise, int ilfd_code, bool nodes);

// pure parts, tested alone

// white and flicker timing noise of a node from the noise current density into its hold at
// points spread evenly over its edge (one-sided, A^2/Hz at 1 MHz and at 1 GHz), the length
// of the edge up to the crossing and the node's current at the crossing
struct EdgeSamples {
    std::vector<double> low;
    std::vector<double> high;
    double length = 0.0;
};

void edge_timing(const EdgeSamples& samples, double current, double& white, double& flicker);

}
