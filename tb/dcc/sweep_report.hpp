#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace sweep {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one run of the dcc bench draws eight seeds
constexpr int batch_seeds = 8;

struct Settings {
    std::vector<std::string> corners = {"ss", "tt", "ff"};
    int seeds = 32;
};

// corners as a comma-separated list of ss, tt and ff, and a seed count that is a whole number of batches
Settings read_settings(const std::string& corners, int seeds);

std::vector<int> first_seeds(const Settings& settings);

// a batch's output file, named CORNER_FIRSTSEED.out in the run folder
std::string batch_name(const std::string& corner, int first_seed);

struct Seed {
    int seed = 0;
    std::string tried;
    std::string code;
    double duty = 0.0;
};

// the "# wire 1, ..." lines of one dcc bench run with --no-wire2, and whether it printed its
// figures. a line that starts like one of them and does not read as one is a Failure
struct Batch {
    std::vector<Seed> seeds;
    std::string dco;
    std::string nominal;
    bool figures = false;
};
Batch read_batch(const std::string& text, const std::string& file);

struct Report {
    std::string markdown;
    // what kept a corner out of the report
    std::vector<std::string> messages;
    bool complete = true;
};

// the markdown file from the batches in a run folder and its commit file. a corner counts only
// when every batch holds all its seeds, the DCO line, the nominal path and the figures; the
// others are named in the file as not run to the end, and the report is then incomplete
Report write_report(const std::string& run_folder, const Settings& settings);

}
