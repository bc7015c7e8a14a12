#pragma once

#include "bench.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace bench {

constexpr int dco_bands = 32;
constexpr int dco_fine_codes = 256;

struct DcoCode {
    int band = 0;
    int fine = 0;
};

// frequency and dco supply power of one code, over the periods that its frequency spans
struct DcoPoint {
    int band = 0;
    int fine = 0;
    double frequency = 0.0;
    double power = 0.0;
    int periods = 0;
};

struct DcoBands {
    std::vector<DcoPoint> points;    // band b at fine 0 is points[2b], at fine 255 points[2b + 1]
    double f_min = 0.0;
    double f_max = 0.0;
    double overlap_pct = 0.0;        // worst pair, in percent of the coarse step
    int overlap_band = 0;            // lower band of that pair
    double seconds = 0.0;
};

struct DcoFine {
    double target = 0.0;
    int band = -1;                   // band holding the target, code nearest mid-range
    int fine = -1;                   // fine code nearest the target in that band
    DcoPoint at_target;
    std::vector<DcoPoint> points;    // measured codes at band
    std::vector<double> table;       // all 256 fine codes at band, from the measured bit weights
    double band_step_codes = 0.0;    // W measured
    double kfine = 0.0;              // Hz per fine code at the target
    double dnl_lsb = 0.0;            // worst of the eight carries
    double table_fit_lsb = 0.0;  // worst miss of the fitted table at a measured code
    double seconds = 0.0;
};

struct DcoTable {
    DcoBands bands;
    DcoFine fine;
};

// frequencies at code (0, 0) and (31, 255), which only size the windows of the other decks
struct DcoEnds {
    double low = 0.0;
    double high = 0.0;
};

DcoEnds measure_dco_ends(const Corner& corner);

// the band table and the fine table at the band holding target, on the real loads. the band
// table runs in two decks side by side, or in one where another scale runs beside it. the
// windows are sized from the ends, measured here unless given
DcoBands measure_dco_bands(const Corner& corner, int decks = 2);
DcoBands measure_dco_bands(const Corner& corner, const DcoEnds& ends, int decks = 2);
DcoFine measure_dco_fine(const Corner& corner, const DcoBands& bands, double target = 8e9);
DcoTable measure_dco(const Corner& corner, double target = 8e9);

// every band at one fine code, with the precision that the ilfd's band map needs
std::vector<DcoPoint> measure_dco_centres(const Corner& corner, int fine = 128);

// every fine code at the band of the target, for checking the carry method outside sign-off
struct DcoFineSweep {
    std::vector<DcoPoint> points;
    double dnl_lsb = 0.0;            // worst step of all 255
    int dnl_code = 0;                // upper code of that step
    double table_miss_lsb = 0.0;     // worst difference from the fitted table
    double seconds = 0.0;
};

DcoFineSweep measure_dco_fine_all(const Corner& corner, const DcoBands& bands, const DcoFine& fine);

// pure parts, tested alone

// period from rising edges, free of a load pattern that repeats every 2 or 3 cycles (the ilfd
// dividing by 2 or 3): spans of three periods averaged over an even number of consecutive
// starts. periods gets the span used, from the first edge
double pattern_free_period(const std::vector<double>& edges, int* periods = nullptr);
double overlap_percent(const std::vector<DcoPoint>& bands, int* worst_band = nullptr);
int pick_band(const std::vector<DcoPoint>& bands, double target, int* fine = nullptr);

struct FineAnalysis {
    std::vector<double> table;
    double dnl_lsb = 0.0;
    double table_fit_lsb = 0.0;
    double lsb_period = 0.0;
};

// periods of the codes 0, every 2^k and every 2^k - 1, and any others; the table is a bit weight
// each and a square term, fitted to every measured code
FineAnalysis analyse_fine(const std::vector<int>& codes, const std::vector<double>& periods);

// phase noise of the dco at the code of the target, an estimate from the impulse
// sensitivity of each ring node (charge kicks in one transient against a run without
// them) and from .noise at bias points of the cycle. L(f) = thermal / f^2 + flicker / f^3
struct DcoNoise {
    double carrier = 0.0;
    double thermal = 0.0;            // Hz^2
    double flicker = 0.0;            // Hz^3
    double corner_frequency = 0.0;   // flicker / thermal, Hz
    int kicks = 0;
    std::vector<double> isf_phase;   // per kick, fraction of the period after the rising output edge
    std::vector<int> isf_node;
    std::vector<double> isf;         // rad per coulomb
    double seconds = 0.0;
    double dbc(double offset) const;
};

DcoNoise measure_dco_noise(const Corner& corner, const DcoFine& fine);

// time points and Newton iterations of every deck whose log in the folders was written since
// a time, from the rusage lines that each deck prints at its end
struct DeckWork {
    int decks = 0;
    long points = 0;
    long iterations = 0;
};

DeckWork deck_work(const std::vector<std::string>& folders, std::filesystem::file_time_type since);

// edge shifts of a kicked run against its reference, one step a kick, from the settled edges
// between it and the next kick
std::vector<double> kick_steps(const std::vector<double>& kicked, const std::vector<double>& reference,
                               const std::vector<double>& kick_times, double period);

}
