#include "power_reports.hpp"
#include "process.hpp"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;
using power::Failure;

namespace {

struct Options {
    std::string flow_run;
    std::string run;
    int cycles = 2000;
};

Options read_options(int argc, char** argv, const std::string& root)
{
    Options options;
    options.run = root + "/build/logic-power";
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word == "--flow-run" && k + 1 < argc)
            options.flow_run = argv[++k];
        else if (word == "--run" && k + 1 < argc)
            options.run = argv[++k];
        else if (word == "--cycles" && k + 1 < argc)
            options.cycles = std::stoi(argv[++k]);
        else
            throw Failure("unknown argument " + word + " (--flow-run FOLDER, --run FOLDER, --cycles N)");
    }
    if (options.flow_run.empty())
        throw Failure("give --flow-run, a folder written by make flow-run");
    if (options.cycles < 1)
        throw Failure("--cycles must be at least 1");
    options.flow_run = fs::absolute(options.flow_run).string();
    options.run = fs::absolute(options.run).string();
    return options;
}

std::vector<std::string> files_matching(const std::string& folder, const std::regex& name)
{
    std::vector<std::string> found;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.is_regular_file() && std::regex_match(entry.path().filename().string(), name))
                found.push_back(entry.path().string());
    std::sort(found.begin(), found.end());
    return found;
}

// The kit ships Verilog models of the RVT cells only. The SLVT cells have the same functions,
// so the models are copied with the cell suffix _R renamed to _SL. Their precision goes from
// 10 ps to 1 ps so that the timed run keeps its delays.
std::string slvt_model(const std::string& text)
{
    static const std::regex suffix(R"(_ASAP7_75t_R\b)");
    static const std::string old_scale = "`timescale 1ns/10ps";
    std::string out;
    std::size_t start = 0;
    for (;;) {
        const std::size_t end = text.find('\n', start);
        std::string line = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
        line = std::regex_replace(line, suffix, "_ASAP7_75t_SL");
        if (line.compare(0, old_scale.size(), old_scale) == 0)
            line.replace(0, old_scale.size(), "`timescale 1ns/1ps");
        out += line;
        if (end == std::string::npos)
            break;
        out += '\n';
        start = end + 1;
    }
    return out;
}

class Steps {
public:
    void done(const std::string& name)
    {
        const auto now = std::chrono::steady_clock::now();
        std::cerr << name << " took " << std::chrono::duration_cast<std::chrono::seconds>(now - start_).count()
                  << " s\n";
        start_ = now;
    }

private:
    std::chrono::steady_clock::time_point start_ = std::chrono::steady_clock::now();
};

}

int main(int argc, char** argv)
{
    try {
        const std::string root = fs::current_path().string();
        const Options options = read_options(argc, argv, root);
        const char* flow_home = std::getenv("FLOW_HOME");
        if (!flow_home || !*flow_home)
            throw Failure("FLOW_HOME is not set");
        const std::string run = options.run;
        const std::string results = options.flow_run + "/orfs/results/asap7/hcg_ctrl/base";
        const std::string models = std::string(flow_home) + "/platforms/asap7/verilog/stdcell";
        const std::string cycles = std::to_string(options.cycles);

        // inputs
        for (const std::string tool : {"iverilog", "vvp", "openroad"})
            process::find_tool(tool);
        const std::vector<std::string> flow_files = {"6_final.v", "6_final.odb", "6_final.sdc", "6_final.spef"};
        for (const std::string& file : flow_files)
            if (!fs::is_regular_file(results + "/" + file) || fs::file_size(results + "/" + file) == 0)
                throw Failure("missing " + results + "/" + file);
        for (const std::string group : {"AO", "INVBUF", "OA", "SEQ", "SIMPLE"})
            if (files_matching(models, std::regex("asap7sc7p5t_" + group + "_RVT_TT_.*\\.v")).empty())
                throw Failure("no " + group + " cell models in " + models);

        for (const std::string folder : {"flow", "cells", "sta"})
            fs::create_directories(run + "/" + folder);
        for (const auto& stale : files_matching(run, std::regex(R"(.*\.(vcd|trace|vvp|sdf|log))")))
            fs::remove(stale);
        for (const auto& stale : files_matching(run + "/sta", std::regex(R"(.*\.rpt)")))
            fs::remove(stale);
        Steps steps;

        // flow results, copied so that the flow's own folder is only read
        for (const std::string& file : flow_files)
            fs::copy_file(results + "/" + file, run + "/flow/" + file, fs::copy_options::overwrite_existing);
        for (const std::string& model : files_matching(models, std::regex(R"(asap7sc7p5t_.*_RVT_TT_.*\.v)")))
            process::write_file(run + "/cells/" + fs::path(model).filename().string(),
                                slvt_model(process::read_file(model)));
        steps.done("copies");

        // build
        // The testbench goes first: the netlist has no timescale of its own and takes the
        // testbench's, which the wire delays would be read in.
        const std::string testbench = root + "/tb/flow/power_tb.sv";
        std::vector<std::string> rtl = files_matching(root + "/rtl", std::regex(R"(.*\.sv)"));
        rtl.erase(std::remove(rtl.begin(), rtl.end(), root + "/rtl/hcg_cosim.sv"), rtl.end());
        std::vector<std::string> netlist = {run + "/flow/6_final.v"};
        for (const std::string& model : files_matching(run + "/cells", std::regex(R"(.*\.v)")))
            netlist.push_back(model);
        const auto build = [&](const std::string& name, const std::vector<std::string>& flags,
                               const std::vector<std::string>& sources, const std::string& what) {
            process::Child child;
            child.arguments = {"iverilog", "-g2012"};
            child.arguments.insert(child.arguments.end(), flags.begin(), flags.end());
            child.arguments.insert(child.arguments.end(), {"-o", run + "/" + name + ".vvp", testbench});
            child.arguments.insert(child.arguments.end(), sources.begin(), sources.end());
            child.output = run + "/" + name + ".build.log";
            if (process::run(child) != 0) {
                std::cerr << process::read_file(child.output);
                throw Failure(what + " did not build");
            }
        };
        build("rtl", {}, rtl, "the RTL testbench");
        build("gate", {}, netlist, "the netlist testbench");
        build("timed", {"-gspecify"}, netlist, "the timed netlist testbench");
        steps.done("build");

        // one simulation, with its plusargs
        const auto simulate = [&](const std::string& name, const std::vector<std::string>& plusargs) {
            process::Child child;
            child.arguments = {"vvp", "-n", name + ".vvp", "+trace=" + name + ".trace", "+vcd=" + name + ".vcd",
                               "+cycles=" + cycles};
            child.arguments.insert(child.arguments.end(), plusargs.begin(), plusargs.end());
            child.directory = run;
            child.output = run + "/" + name + ".log";
            const int status = process::run(child);
            const std::string log = process::read_file(child.output);
            if (status != 0) {
                std::cerr << process::last_lines(log, 10);
                throw Failure("the " + name + " simulation failed");
            }
            if (!power::has_line(log, "power_tb done"))
                throw Failure("the " + name + " simulation did not finish, see " + child.output);
            // A netlist can race in its clock tree or miss a path, so its ports must follow the
            // RTL cycle for cycle before its activity is used.
            if (name != "rtl" &&
                process::read_file(run + "/rtl.trace") != process::read_file(run + "/" + name + ".trace"))
                throw Failure("the " + name + " netlist's ports differ from the RTL's, compare " + run +
                              "/rtl.trace and " + run + "/" + name + ".trace");
        };

        // openroad with power.tcl
        const auto report_power = [&](const std::string& name,
                                      const std::vector<std::pair<std::string, std::string>>& settings) {
            process::Child child;
            child.arguments = {"openroad", "-no_init", "-no_splash", "-exit", root + "/tb/flow/power.tcl"};
            child.environment = {{"FLOW_RESULTS", run + "/flow"}, {"POWER_DIR", run + "/sta"}};
            child.environment.insert(child.environment.end(), settings.begin(), settings.end());
            child.output = run + "/" + name + ".log";
            if (process::run(child) != 0) {
                std::istringstream lines(process::read_file(child.output));
                std::string kept;
                std::string line;
                while (std::getline(lines, line))
                    if (line.find("STA-1212") == std::string::npos)
                        kept += line + "\n";
                std::cerr << process::last_lines(kept, 10);
                throw Failure("openroad failed, see " + child.output);
            }
        };

        // zero-delay run, read at every corner
        simulate("rtl", {});
        steps.done("RTL simulation");
        simulate("gate", {});
        steps.done("zero-delay netlist simulation");
        report_power("sta_gate", {{"POWER_VCD", run + "/gate.vcd"}});
        steps.done("power from the zero-delay run");

        // timed run at the typical corner, for the glitches that a zero-delay run cannot show
        report_power("sta_sdf", {{"POWER_SDF", run + "/typical_sta.sdf"}});
        const std::string sta_sdf = run + "/typical_sta.sdf";
        process::write_file(run + "/typical.sdf", power::icarus_sdf(process::read_file(sta_sdf), sta_sdf));
        steps.done("delays");
        simulate("timed", {"+sdf=typical.sdf"});
        const std::string timed_log = process::read_file(run + "/timed.log");
        const auto messages = power::sdf_messages(timed_log);
        if (!messages.empty()) {
            std::cerr << messages.front() << "\n";
            throw Failure("the delays were not all read, see " + run + "/timed.log");
        }
        steps.done("timed netlist simulation");
        report_power("sta_timed",
                     {{"POWER_VCD", run + "/timed.vcd"}, {"POWER_CORNERS", "typical"}, {"POWER_LABEL", "timed"}});
        steps.done("power from the timed run");

        // figures
        std::string figures;
        const std::vector<std::pair<std::string, std::string>> entries = {
            {"sta_gate", "slow"}, {"sta_gate", "typical"}, {"sta_gate", "fast"}, {"sta_timed", "typical_timed"}};
        for (const auto& [log, corner] : entries) {
            const std::string file = run + "/" + log + ".log";
            const std::string text = process::read_file(file);
            for (const std::string kind : {"power", "dynamic", "leakage"})
                figures += power::figure_line(text, "logic_" + kind + "_" + corner + "_mw", file) + "\n";
        }
        for (const std::string report : {"annotation", "annotation_timed"}) {
            const std::string file = run + "/sta/" + report + ".rpt";
            if (power::unannotated_pins(process::read_file(file), file) != 0)
                throw Failure("pins without activity from the VCD, see " + file);
        }

        const std::string gate_file = run + "/gate.log";
        const std::string gate_log = process::read_file(gate_file);
        for (const std::string name : {"lock_cycles", "window_cycles", "window_locked_cycles"})
            std::cout << power::figure_line(gate_log, name, gate_file) << "\n";
        for (const std::string log : {"sta_gate", "sta_timed"}) {
            const std::string text = process::read_file(run + "/" + log + ".log");
            for (const std::string& line : power::lines_starting(text, {"corner", "slow", "typical", "fast"}))
                std::cerr << line << "\n";
        }
        std::cout << figures;
    } catch (const std::exception& error) {
        std::cerr << "logic power: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
