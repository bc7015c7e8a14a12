#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

namespace {

namespace fs = std::filesystem;

constexpr double vdd = 0.7;
constexpr double ramp = 20e-12;
constexpr double setpoint_ps = 30.0;
constexpr int lead_edges = 2;
constexpr int settle_cycles = 24;

void write(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream(path) << text;
}

// settle cycle k has this error against the set point, in ps
double settle_error(int k)
{
    return -20.0 * std::exp(-k / 6.0) + 0.5 * std::sin(k);
}

// one square wave as breakpoints, each rising edge crossing vdd / 2 at its own time
void square(const std::vector<double>& rising, double high, std::map<double, double>& points)
{
    points[0.0] = 0.0;
    for (double t : rising) {
        points[t - ramp / 2] = 0.0;
        points[t + ramp / 2] = vdd;
        points[t + high - ramp / 2] = vdd;
        points[t + high + ramp / 2] = 0.0;
    }
}

double at(const std::map<double, double>& points, double t)
{
    auto after = points.lower_bound(t);
    if (after == points.end())
        return std::prev(after)->second;
    if (after->first == t || after == points.begin())
        return after->second;
    auto before = std::prev(after);
    return before->second + (after->second - before->second) * (t - before->first) / (after->first - before->first);
}

// ref and div of a settling run in ngspice's wrdata layout, with two earlier edges that
// the printed cycles do not cover
std::string settle_waveform(double offset_ps)
{
    std::vector<double> reference, divided;
    for (int k = 0; k < lead_edges + settle_cycles; ++k) {
        const double t = 1e-9 + 4e-9 * k;
        const double error = k < lead_edges ? 200.0 : setpoint_ps + settle_error(k - lead_edges) + offset_ps;
        reference.push_back(t);
        divided.push_back(t - error * 1e-12);
    }
    std::map<double, double> ref_points, div_points;
    square(reference, 2e-9, ref_points);
    square(divided, 2e-9, div_points);
    std::set<double> times;
    for (const auto& [t, v] : ref_points)
        times.insert(t);
    for (const auto& [t, v] : div_points)
        times.insert(t);
    std::ostringstream text;
    text.precision(12);
    for (double t : times)
        text << t << " " << at(ref_points, t) << " " << t << " " << at(div_points, t) << " " << t << " 0 " << t
             << " 128\n";
    return text.str();
}

std::string dco_log(bool complete)
{
    std::ostringstream text;
    for (int band = 0; band < 32; ++band)
        for (int fine : {0, 255})
            text << "# band " << band << " fine " << fine << ": " << 4.0 + 0.2 * band + 0.3 * fine / 255.0 << " GHz\n";
    text << "f_min_ghz = 4\nf_max_ghz = 10.5\n";
    for (int fine : {0, 1, 128, 255, 100})
        text << "# band 20 fine " << fine << ": " << 8.0 + 0.3 * fine / 255.0 << " GHz\n";
    text << "band_8ghz = 20\n";
    if (complete)
        text << "fine_seconds = 1\n";
    return text.str();
}

std::string noise_log(const std::string& reference_ps)
{
    return "#   dco thermal: 0.400 ps (linear model, fitted loop)\n#   reference: " + reference_ps +
           " ps (linear model, fitted loop)\njitter_ps = 1.2\n";
}

std::string noise_data(bool complete = true, bool tones = true)
{
    std::ostringstream text;
    text << "# phase noise at 8.000 GHz, tt\n# jitter dco thermal: 0.400 ps\n# jitter reference: 0.050 ps\n"
         << "# jitter sum of squares: 0.403 ps\n# time-domain none: 1.000 ps\n# time-domain dco thermal: 1.050 ps\n"
         << "# time-domain dco flicker: 1.100 ps\n# time-domain reference: 0.990 ps\n"
         << (complete ? "# time-domain edges: 1.000 ps\n" : "") << "# time-domain dtc: 1.010 ps\n"
         << "# time-domain every source: 1.200 ps\n# time-domain none, undithered: 1.500 ps\n"
         << "# time-domain every source, undithered: 1.700 ps\n# largest tone: below -75.00 dBc at 0.0212 MHz\n";
    if (tones)
        text << "# largest tone, undithered: -30.00 dBc at 0.1500 MHz\n";
    for (int k = 0; k <= 200; ++k) {
        const double f = 1e4 * std::pow(1.25e4, k / 200.0);
        const double thermal = -100 - 10 * std::log10(1 + std::pow(f / 5e6, 2));
        const double reference = -110 - 20 * std::log10(1 + f / 5e6);
        text << f << " " << thermal << " " << reference << " "
             << 10 * std::log10(std::pow(10, thermal / 10) + std::pow(10, reference / 10)) << "\n";
    }
    return text.str();
}

std::string limit_cycle_data()
{
    std::ostringstream text;
    text << "# periodogram of the time-domain run with no random source\n# offset_hz L(f) in dBc/Hz\n";
    for (int k = 0; k < 300; ++k) {
        const double f = 1e4 * std::pow(1.25e4, k / 300.0);
        text << f << " " << (std::fabs(f - 1.5e5) < 3e3 ? -60.0 : -130.0 + 5 * std::sin(k)) << "\n";
    }
    return text.str();
}

std::string cold_start_data()
{
    std::ostringstream text;
    text << "# cold start at tt, N2 = 16, map_offset -1, start phase 0, lock held from cycle 150 (0.600 us)\n"
         << "# time_us dco_ghz phase_error_ps dco_en state band fine ilfd_code locked div_held\n";
    for (int k = 0; k < 400; ++k) {
        const int state = k < 20 ? 1 : k < 60 ? 3 : k < 62 ? 4 : k < 150 ? 5 : 7;
        const double error = state >= 5 ? -30.0 * std::exp(-(k - 62) / 20.0) : 0.0;
        text << k * 0.004 << " " << 8.0 - 2.0 * std::exp(-k / 30.0) << " " << error << " " << (k >= 20) << " "
             << state << " 24 128 " << (k < 40 ? 8 : 12) << " " << (k >= 150) << " " << (k == 62) << "\n";
    }
    return text.str();
}

std::string loop_log()
{
    std::ostringstream text;
    for (int k = 0; k < settle_cycles; k += 8)
        text << "# settle cycle " << k << ": phase error " << settle_error(k) << " ps\n";
    for (int k = 0; k <= 10; ++k)
        text << "# transistor cycle " << k << ": phase error " << -30 + 1.8 * k << " ps\n";
    for (int k = 0; k <= 10; ++k)
        text << "# step response cycle " << k << ": transistors " << -30 + 1.8 * k << " ps, model " << -30 + 1.7 * k
             << " ps\n";
    text << "tdc_setpoint_ps = " << setpoint_ps << "\nsettle_lock_cycle = 12.5\ntran_error_end_ps = -12\n"
         << "step_error_pct = 4.2\n";
    return text.str();
}

// a complete set of runs and model data at tt in root
void good_case(const fs::path& root)
{
    write(root / "runs/dco/tt/command.log", dco_log(true));
    write(root / "runs/model/tt/command.log", noise_log("0.050"));
    write(root / "runs/loop/tt/command.log", loop_log());
    write(root / "runs/loop/tt/settle.txt", settle_waveform(0.0));
    write(root / "data/model/tt/noise.txt", noise_data());
    write(root / "data/model/tt/limit_cycle.txt", limit_cycle_data());
    write(root / "data/model/tt/periodogram.txt", limit_cycle_data());
    write(root / "data/model/tt/cold_start.txt", cold_start_data());
}

const std::vector<std::string> images{"dco-tuning-tt.png", "phase-noise-tt.png", "lock-model-tt.png",
                                      "lock-loop-tt.png"};

int run(const std::string& program, const fs::path& root)
{
    auto quoted = [](const fs::path& path) { return "\"" + path.string() + "\""; };
    const std::string command = program + " --runs " + quoted(root / "runs") + " --data " + quoted(root / "data") +
                                " --images " + quoted(root / "images") +
                                " --dco tt --noise tt --cold-start tt --loop tt > " + quoted(root / "plots.log") + " 2>&1";
    const int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

bool no_images(const fs::path& root)
{
    for (const auto& image : images)
        if (fs::exists(root / "images" / image))
            return false;
    return true;
}

bool log_holds(const fs::path& root, const std::string& words)
{
    std::ifstream input(root / "plots.log");
    std::stringstream text;
    text << input.rdbuf();
    return text.str().find(words) != std::string::npos;
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: plots_test PLOTS_PROGRAM WORK_FOLDER\n";
        return 2;
    }
    const std::string program = argv[1];
    const fs::path work = argv[2];
    fs::remove_all(work);

    int passed = 0, failed = 0;
    auto check = [&](const std::string& name, bool ok) {
        ok ? ++passed : ++failed;
        if (!ok)
            std::cout << "plots_test: " << name << " failed\n";
    };

    // each case starts from the complete set and spoils one input
    auto spoiled = [&](const std::string& name, const std::function<void(const fs::path&)>& spoil,
                       const std::string& message) {
        const fs::path root = work / name;
        good_case(root);
        spoil(root);
        const int status = run(program, root);
        check(name, status == 1 && no_images(root) && log_holds(root, message));
    };

    {
        const fs::path root = work / "complete";
        good_case(root);
        bool drawn = run(program, root) == 0;
        for (const auto& image : images)
            drawn = drawn && fs::exists(root / "images" / image) && fs::file_size(root / "images" / image) > 1000;
        check("complete", drawn);
        std::ifstream settle(root / "data/lock-loop-tt-settle.dat");
        int rows = 0;
        for (std::string line; std::getline(settle, line);)
            rows += !line.empty() && line[0] != '#';
        check("every settle cycle from the aligned edge", rows == settle_cycles);
    }
    spoiled("missing settle waveform", [](const fs::path& root) { fs::remove(root / "runs/loop/tt/settle.txt"); },
            "missing input file");
    spoiled("dco run cut short", [](const fs::path& root) { write(root / "runs/dco/tt/command.log", dco_log(false)); },
            "has no figure fine_seconds");
    spoiled("bench exited with an error", [](const fs::path& root) { write(root / "runs/dco/tt/status", "1\n"); },
            "exited with an error");
    spoiled("noise split differs from the bench",
            [](const fs::path& root) { write(root / "runs/model/tt/command.log", noise_log("0.060")); },
            "the model bench printed");
    spoiled("noise split without a time-domain run",
            [](const fs::path& root) { write(root / "data/model/tt/noise.txt", noise_data(false)); },
            "no time-domain run edges");
    spoiled("noise split without the undithered tone",
            [](const fs::path& root) { write(root / "data/model/tt/noise.txt", noise_data(true, false)); },
            "no largest tone line");
    spoiled("missing dithered periodogram",
            [](const fs::path& root) { fs::remove(root / "data/model/tt/periodogram.txt"); }, "missing input file");
    spoiled("missing limit-cycle periodogram",
            [](const fs::path& root) { fs::remove(root / "data/model/tt/limit_cycle.txt"); }, "missing input file");
    spoiled("settle waveform differs from the printed cycles",
            [](const fs::path& root) { write(root / "runs/loop/tt/settle.txt", settle_waveform(0.2)); },
            "no run of reference edges");
    spoiled("missing cold start", [](const fs::path& root) { fs::remove(root / "data/model/tt/cold_start.txt"); },
            "missing input file");
    {
        const fs::path root = work / "no runs";
        fs::create_directories(root);
        check("no runs", run(program, root) == 1 && log_holds(root, "no folder of runs"));
    }

    std::cout << "plots: " << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
