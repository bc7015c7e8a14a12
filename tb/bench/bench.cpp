#include "bench.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace bench {

std::string required(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw Failure(std::string(name) + " is not set; run this bench through signoff");
    return value;
}

namespace {

double optional_number(const char* name, double fallback)
{
    const char* value = std::getenv(name);
    return value && *value ? std::stod(value) : fallback;
}

}

Corner read_corner()
{
    Corner corner;
    corner.name = required("SIGNOFF_CORNER");
    corner.header = required("SIGNOFF_HEADER");
    corner.netlist = required("SIGNOFF_NETLIST");
    corner.dir = required("SIGNOFF_DIR");
    corner.vdd = std::stod(required("SIGNOFF_VDD"));
    corner.temp = optional_number("SIGNOFF_TEMP", 25.0);
    corner.rscale = optional_number("SIGNOFF_RSCALE", 1.0);
    corner.cscale = optional_number("SIGNOFF_CSCALE", 1.0);
    corner.wire = optional_number("SIGNOFF_WIRE", 1.0);
    corner.seed = static_cast<unsigned>(optional_number("SIGNOFF_SEED", 0.0));
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd))
        throw Failure("cannot read the working folder");
    corner.root = cwd;
    return corner;
}

void write_spiceinit(const Corner& corner)
{
    write_file(corner.dir + "/.spiceinit", "osdi " + required("PDK_ROOT") + "/asap7/models/osdi/bsimcmg.osdi\n");
}

Corner with_wire(const Corner& corner, double wire)
{
    Corner scaled = corner;
    scaled.wire = wire;
    scaled.dir = corner.dir + "/wire" + number(wire);
    if (mkdir(scaled.dir.c_str(), 0755) != 0 && errno != EEXIST)
        throw Failure("cannot make " + scaled.dir);

    static const std::regex assignment(R"(((^|[\s,{])wire\s*=\s*)[^\s,}]+)", std::regex::icase);
    std::istringstream lines(read_file(corner.header));
    std::string text;
    int replaced = 0;
    for (std::string line; std::getline(lines, line);) {
        std::string head = line.substr(0, 6);
        for (char& c : head)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (head == ".param" && std::regex_search(line, assignment)) {
            line = std::regex_replace(line, assignment, "$01" + number(wire));
            ++replaced;
        }
        text += line + "\n";
    }
    if (replaced != 1)
        throw Failure(corner.header + " sets the wire scale " + std::to_string(replaced) + " times, not once");

    scaled.header = scaled.dir + "/header.sp";
    write_file(scaled.header, text);
    write_spiceinit(scaled);
    return scaled;
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(9);
    text << value;
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Failure("cannot write " + path);
}

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Failure("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

namespace {

std::string expand_includes(const std::string& path, int depth)
{
    if (depth > 8)
        throw Failure("the .include lines of " + path + " nest too deep");
    const std::string folder = path.find('/') == std::string::npos ? "." : path.substr(0, path.rfind('/'));
    std::istringstream lines(read_file(path));
    std::string text;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword;
        std::getline(words >> std::ws, name);
        while (!name.empty() && std::isspace(static_cast<unsigned char>(name.back())))
            name.pop_back();
        for (char& c : keyword)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (keyword != ".include" && keyword != ".inc") {
            text += line + "\n";
            continue;
        }
        if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'') && name.back() == name.front())
            name = name.substr(1, name.size() - 2);
        if (name.empty())
            throw Failure("an .include line of " + path + " names no file");
        text += expand_includes(name.front() == '/' ? name : folder + "/" + name, depth + 1);
    }
    return text;
}

}

std::string read_netlist(const Corner& corner)
{
    return expand_includes(corner.netlist, 0);
}

int run(const std::string& command)
{
    int status = std::system(command.c_str());
    return status == 0 ? 0 : (WIFEXITED(status) ? WEXITSTATUS(status) : 1);
}

namespace {

std::atomic<bool> first_claim{false};

// a core from the pool: an exclusive lock on one of nproc files, released when the run ends
// or the process dies. waiting benches poll, the critical one ten times as often
class Core {
public:
    Core()
    {
        const char* tmp = std::getenv("TMPDIR");
        const std::string folder = std::string(tmp && *tmp ? tmp : "/tmp") + "/henclockgen-cores";
        if (mkdir(folder.c_str(), 0777) != 0 && errno != EEXIST)
            throw Failure("cannot make " + folder);
        const unsigned cores = std::max(1u, std::thread::hardware_concurrency());
        const auto poll = std::chrono::milliseconds(first_claim ? 50 : 500);
        for (;;) {
            for (unsigned k = 0; k < cores; ++k) {
                const std::string path = folder + "/" + std::to_string(k);
                descriptor = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0666);
                if (descriptor < 0)
                    throw Failure("cannot open " + path);
                if (flock(descriptor, LOCK_EX | LOCK_NB) == 0)
                    return;
                close(descriptor);
            }
            std::this_thread::sleep_for(poll);
        }
    }
    Core(const Core&) = delete;
    Core& operator=(const Core&) = delete;
    ~Core() { close(descriptor); }

private:
    int descriptor = -1;
};

}

void claim_cores_first()
{
    first_claim = true;
}

double cpu_seconds()
{
    double seconds = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        seconds += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                   1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    }
    return seconds;
}

CpuReport::~CpuReport()
{
    std::cout.flush();
    print("cpu_s", cpu_seconds());
}

void simulate(const Corner& corner, const std::string& stem, const std::string& deck, double max_step)
{
    std::string text = deck;
    for (std::size_t at = text.find("MAXSTEP"); at != std::string::npos; at = text.find("MAXSTEP"))
        text.replace(at, 7, number(max_step));
    write_file(corner.dir + "/" + stem + ".sp", text);
    int status = 0;
    {
        const Core core;
        status = run("cd '" + corner.dir + "' && ngspice -b " + stem + ".sp > " + stem + ".log 2>&1");
    }
    const std::string log = read_file(corner.dir + "/" + stem + ".log");
    if (log.find("imestep too small") != std::string::npos && max_step > 1.1e-12) {
        std::cout << ("# " + stem + ": step too small at a " + number(max_step * 1e12) + " ps maximum step, run again\n");
        simulate(corner, stem, deck, max_step / 2);
        return;
    }
    if (status != 0)
        throw Failure(stem + ": ngspice exited with status " + std::to_string(status));
    for (const char* bad : {"Timestep too small", "timestep too small", "Simulation interrupted",
                            "simulation(s) aborted", "Error on line", "ERROR", "doAnalyses"}) {
        if (log.find(bad) != std::string::npos)
            throw Failure(stem + ": ngspice reported '" + bad + "', see " + stem + ".log");
    }
    if (log.find("loop_deck_done") == std::string::npos)
        throw Failure(stem + ": the deck did not reach its end, see " + stem + ".log");
}

meas::Waveform waveform(const Corner& corner, const std::string& file, double stop)
{
    meas::Waveform wave = meas::read_waveform(corner.dir + "/" + file, meas::Layout::pairs);
    if (wave.time.empty() || wave.time.back() < stop - 1e-12)
        throw Failure(file + " ends before " + number(stop) + " s");
    return wave;
}

std::vector<double> rising(const meas::Waveform& wave, int signal, double threshold)
{
    return meas::edge_times(wave.time, wave.signals.at(signal), threshold, meas::Edge::rising);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    if (upper == time.begin() || upper == time.end())
        throw Failure("no sample around " + number(at) + " s");
    const std::size_t i = upper - time.begin();
    const double x = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + x * (value[i] - value[i - 1]);
}

int code_at(const meas::Waveform& wave, int first, int bits, double at, double vdd)
{
    if (first < 0 || first + bits > static_cast<int>(wave.signals.size()))
        throw Failure("the record holds no code lines " + std::to_string(first) + " to " +
                      std::to_string(first + bits - 1));
    int code = 0;
    for (int bit = 0; bit < bits; ++bit) {
        const double level = interpolate(wave.time, wave.signals[first + bit], at) / vdd;
        if (level > 0.25 && level < 0.75)
            throw Failure("code line " + std::to_string(bit) + " is at " + number(level) + " of the supply at " +
                          number(at * 1e9) + " ns");
        code |= (level >= 0.75 ? 1 : 0) << bit;
    }
    return code;
}

std::string preamble(const Corner& corner, const std::string& title, bool top, bool tight_charge)
{
    std::string text = title + "\n";
    text += ".include " + corner.header + "\n";
    text += ".include " + corner.netlist + "\n";
    if (top)
        text += ".include " + corner.root + "/spice/henclockgen.sp\n";
    text += "Vsupply vdd 0 {vdd}\n";
    text += "Vbench vbench 0 {vdd}\n";
    text +=
        ".subckt bench_inv a y vdd vss\n"
        "Nbp y a vdd vdd pmos_lvt l=20n nfin=4\n"
        "Nbn y a vss vss nmos_lvt l=20n nfin=4\n"
        ".ends\n";
    // the default charge tolerance is far above the charge on a node of this kit, so
    // the step control would ignore the fastest nodes and Newton fails on large steps.
    // decks with the DCO running take small steps anyway and keep the default.
    text += tight_charge ? ".options method=trap chgtol=1e-17\n" : ".options method=trap\n";
    return text;
}

std::string code_source(const std::string& net, double level)
{
    return "V" + net + " " + net + "_s 0 dc " + number(level) + "\nR" + net + " " + net + "_s " + net + " 1k\n";
}

std::string code_sources(const std::string& prefix, int bits, int value, double vdd)
{
    std::string text;
    for (int k = 0; k < bits; ++k)
        text += code_source(prefix + std::to_string(k), ((value >> k) & 1) ? vdd : 0.0);
    return text;
}

std::string alter_code(const std::string& prefix, int bits, int value, double vdd)
{
    std::string text;
    for (int k = 0; k < bits; ++k)
        text += "alter V" + prefix + std::to_string(k) + " dc = " + number(((value >> k) & 1) ? vdd : 0.0) + "\n";
    return text;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << number(value) << "\n";
}

int parameter_default(const std::string& source, const std::string& name)
{
    std::smatch match;
    if (!std::regex_search(source, match, std::regex("parameter\\s+int\\s+" + name + "\\s*=\\s*(-?[0-9]+)\\s*[,;)]")))
        throw Failure("the wrapper declares no integer parameter " + name);
    return std::stoi(match[1]);
}

std::vector<std::string> cosim_outputs(const std::string& header)
{
    static const std::regex entry(R"(^VL_DATA\(([0-9]*),(\w+,[0-9]+,[0-9]+)\)\s*$)");
    std::vector<std::string> vectors;
    std::istringstream lines(header);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("VL_DATA", 0) != 0)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, entry))
            throw Failure("outputs.h: unreadable line '" + line + "'");
        vectors.push_back(match[2]);
    }
    if (vectors.empty())
        throw Failure("outputs.h lists no output vector");
    return vectors;
}

int wrapper_default(const Corner& corner, const std::string& name)
{
    return parameter_default(read_file(corner.root + "/rtl/hcg_cosim.sv"), name);
}

}
