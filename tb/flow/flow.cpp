#include "flow_reports.hpp"

#include "bench.hpp"

#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>

namespace fs = std::filesystem;
using bench::Failure;

namespace {

std::string quoted(const std::string& text)
{
    if (text.find('\'') != std::string::npos)
        throw Failure("a path with a quote: " + text);
    return "'" + text + "'";
}

// Four threads: sign-off runs the flow beside up to eight ngspice processes on eight cores, and
// more threads shorten only the detailed routing while adding to the load on the shared cores.
constexpr int threads = 4;

// A worst setup slack below this after the floorplan's repair ends the run there. The stages
// after the floorplan moved the worst slack by -40 to +99 ps in the measured runs.
constexpr double unrecoverable_slack_ps = -500.0;

std::string must_read(const std::string& path)
{
    if (!fs::is_regular_file(path))
        throw Failure("missing report " + path);
    return bench::read_file(path);
}

}

int main()
{
    const bench::CpuReport cpu;
    try {
        const std::string root = fs::current_path().string();
        const std::string config = root + "/flow/config.mk";
        if (!fs::is_regular_file(config))
            throw Failure("run from the project's root: no " + config);
        const std::string flow_home = bench::required("FLOW_HOME");
        const std::string makefile = flow_home + "/Makefile";
        if (!fs::is_regular_file(makefile))
            throw Failure("no ORFS Makefile at " + makefile);

        // ORFS skips steps whose results exist, so every run starts from an empty work folder
        const std::string work = fs::absolute(bench::required("SIGNOFF_DIR")).string() + "/orfs";
        fs::remove_all(work);
        fs::create_directories(work);

        // a make above this program (make run-bench CORNER=tt) passes its command-line variables
        // down in MAKEFLAGS, where CORNER would override the flow's own, so they are dropped
        const std::string make = "cd " + quoted(work) +
                                 " && env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL make -f " +
                                 quoted(makefile) + " DESIGN_CONFIG=" + quoted(config) +
                                 " WORK_HOME=" + quoted(work) + " NUM_CORES=" + std::to_string(threads);
        const auto start = std::chrono::steady_clock::now();
        const auto seconds = [&] {
            return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        };
        const auto run_flow = [&](const std::string& target, const std::string& redirect) {
            const int status = bench::run(make + target + redirect + " flow.log 2>&1");
            if (status != 0)
                throw Failure("the flow stopped with exit code " + std::to_string(status) + ", see " + work +
                              "/flow.log");
        };

        const std::string logs = work + "/logs/asap7/hcg_ctrl/base/";
        const std::string reports = work + "/reports/asap7/hcg_ctrl/base/";
        const std::string results = work + "/results/asap7/hcg_ctrl/base/";

        // floorplan
        // its metrics and its report, both taken after its repair, must agree
        run_flow(" floorplan", " >");
        const std::string floorplan_metrics_file = logs + "2_1_floorplan.json";
        const std::string floorplan_file = reports + "2_floorplan_final.rpt";
        const std::string floorplan_report = must_read(floorplan_file);
        const double floorplan_slack = flow::metric(flow::read_metrics(must_read(floorplan_metrics_file)),
                                                    "floorplan__timing__setup__ws", floorplan_metrics_file);
        const double floorplan_listed =
            flow::worst_slack(floorplan_report, "floorplan final report_worst_slack", floorplan_file);
        const flow::Path floorplan_path =
            flow::worst_path(floorplan_report, "floorplan final report_checks -path_delay max", floorplan_file);
        if (std::abs(floorplan_slack - floorplan_listed) > 0.01 ||
            std::abs(floorplan_slack - floorplan_path.slack) > 0.01)
            throw Failure("the worst setup slack of " + floorplan_file + " disagrees with " + floorplan_metrics_file);

        if (floorplan_slack < unrecoverable_slack_ps) {
            std::cout << "# stopped after the floorplan: the worst setup slack after its repair, " << floorplan_slack
                      << " ps at corner " << floorplan_path.corner << ", is below " << unrecoverable_slack_ps
                      << " ps, far beyond the 0.2 ns that the later stages recover\n";
            bench::print("setup_slack_ps", floorplan_slack);
            bench::print("floorplan_slack_ps", floorplan_slack);
            bench::print("flow_seconds", seconds());
            return 0;
        }

        // the rest of the flow goes on from the floorplan's results in the same work folder
        run_flow("", " >>");
        if (!fs::is_regular_file(results + "6_final.odb"))
            throw Failure("the flow ended without " + results + "6_final.odb");

        // slack
        // the final report's metrics hold the worst slack over both corners; its worst paths
        // name the corner and must agree with them
        const std::string metrics_file = logs + "6_report.json";
        const auto metrics = flow::read_metrics(must_read(metrics_file));
        const std::string final_file = reports + "6_finish.rpt";
        const std::string final_report = must_read(final_file);
        const flow::Path setup_path = flow::worst_path(final_report, "finish report_checks -path_delay max", final_file);
        const flow::Path hold_path = flow::worst_path(final_report, "finish report_checks -path_delay min", final_file);
        const double setup = flow::metric(metrics, "finish__timing__setup__ws", metrics_file);
        const double hold = flow::metric(metrics, "finish__timing__hold__ws", metrics_file);
        if (std::abs(setup - setup_path.slack) > 0.01 || std::abs(hold - hold_path.slack) > 0.01)
            throw Failure("the worst paths of " + final_file + " disagree with " + metrics_file);

        // routing
        // the router writes its DRC report only at the end, and its log gives the count of
        // the last iteration, so both are read
        const std::string route_log_file = logs + "5_2_route.log";
        const int routed = flow::routed_violations(must_read(route_log_file), route_log_file);
        const int listed = flow::drc_violations(must_read(reports + "5_route_drc.rpt"));
        if (routed != listed)
            throw Failure("the router's log counts " + std::to_string(routed) + " violations and its report lists " +
                          std::to_string(listed));

        // power at the fast corner, the larger of the two
        const double power_fast = flow::corner_power(final_report, "fast", final_file);
        const double power_slow = flow::corner_power(final_report, "slow", final_file);

        std::cout << "# worst setup path at corner " << setup_path.corner << ", worst hold path at corner "
                  << hold_path.corner << "\n";
        std::cout << "# logic power from the final report at 250 MHz with the flow's default activity, "
                  << "fast corner (BC libraries, 0.77 V, 25 C)\n";
        bench::print("setup_slack_ps", setup);
        bench::print("hold_slack_ps", hold);
        bench::print("violations", routed);
        bench::print("logic_power_mw", power_fast * 1e3);
        bench::print("logic_power_slow_mw", power_slow * 1e3);
        bench::print("floorplan_slack_ps", floorplan_slack);
        bench::print("flow_seconds", seconds());
    } catch (const std::exception& error) {
        std::cerr << "flow: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
