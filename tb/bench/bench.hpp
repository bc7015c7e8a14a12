#pragma once

#include "meas.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace bench {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the design misses a figure that a later step needs; the simulations themselves ran
struct Miss : Failure {
    using Failure::Failure;
};

// one corner as signoff hands it to a command bench
struct Corner {
    std::string name;
    std::string header;
    std::string netlist;
    std::string dir;
    std::string root;
    double vdd = 0.0;
    double temp = 0.0;
    double rscale = 1.0;
    double cscale = 1.0;
    double wire = 1.0;
    unsigned seed = 0;
};

std::string required(const char* name);
Corner read_corner();

// writes the .spiceinit that loads the kit's BSIM-CMG model into the run folder
void write_spiceinit(const Corner& corner);

// the same corner with every wire load scaled by `wire`: a copy of the header with its wire
// param replaced, and a run folder of its own under the corner's, so decks of the two
// scales can run side by side
Corner with_wire(const Corner& corner, double wire);

std::string number(double value);
void write_file(const std::string& path, const std::string& text);
std::string read_file(const std::string& path);
int run(const std::string& command);

// the netlist's text with every .include line replaced by the file it names, because
// signoff hands the cells over as .include lines of the project's spice files
std::string read_netlist(const Corner& corner);

// ngspice can end a transient early and still exit 0, so every deck ends with
// "echo loop_deck_done" and every waveform is checked to reach its stop time. a deck
// names its largest step as MAXSTEP; with the kit's models a Newton failure at a large
// step is not recovered by cutting the step, so such a run is repeated whole at half
// the step, down to 1 ps
void simulate(const Corner& corner, const std::string& stem, const std::string& deck, double max_step = 10e-12);

// every ngspice run takes one of the machine's cores from a pool of lock files shared by all
// benches, so the benches that sign-off starts together keep one process a core. a bench on the
// critical path of the run calls this first, and its decks then take a free core ahead of others
void claim_cores_first();

// user and system time of this process and of every child it has waited for
double cpu_seconds();

// prints cpu_s when the bench ends, by any return
struct CpuReport {
    CpuReport() = default;
    CpuReport(const CpuReport&) = delete;
    CpuReport& operator=(const CpuReport&) = delete;
    ~CpuReport();
};

meas::Waveform waveform(const Corner& corner, const std::string& file, double stop);
std::vector<double> rising(const meas::Waveform& wave, int signal, double threshold);

// linear between the samples around at; a time outside the record is a Failure
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at);

// the code on `bits` lines of the wave from signal `first` on, least significant first, at
// time at; a line between a quarter and three quarters of the supply there is a Failure
int code_at(const meas::Waveform& wave, int first, int bits, double at, double vdd);

// title, corner header, the listed cells, supplies, a bench inverter and options
std::string preamble(const Corner& corner, const std::string& title, bool top, bool tight_charge = true);

// a code bit from a DC source through 1 kOhm, the drive of the logic's bridge
std::string code_source(const std::string& net, double level);
std::string code_sources(const std::string& prefix, int bits, int value, double vdd);
std::string alter_code(const std::string& prefix, int bits, int value, double vdd);

void print(const std::string& name, double value);

// a parameter's default as rtl/hcg_cosim.sv declares it, so that benches run the logic's own
// constants; a parameter that is missing or not a plain integer is a Failure
int wrapper_default(const Corner& corner, const std::string& name);

// the output vectors of a vlnggen build in the order of its outputs.h, each as name,msb,lsb,
// the order in which d_cosim lists them; a header with no vector or an unreadable VL_DATA line
// is a Failure
std::vector<std::string> cosim_outputs(const std::string& header);
int parameter_default(const std::string& source, const std::string& name);

}
