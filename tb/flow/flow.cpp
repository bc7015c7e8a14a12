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
        const std::string command = "cd " + quoted(work) +
                                    " && env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL make -f " +
                                    quoted(makefile) +
                                    " DESIGN_CONFIG=" + quoted(config) + " WORK_HOME=" + quoted(work) +
                                    " NUM_CORES=2 > flow.log 2>&1";
        const auto start = std::chrono::steady_clock::now();
        const int status = bench::run(command);
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (status != 0)
            throw Failure("the flow stopped with exit code " + std::to_string(status) + ", see " + work + "/flow.log");

        const std::string logs = work + "/logs/asap7/hcg_ctrl/base/";
        const std::string reports = work + "/reports/asap7/hcg_ctrl/base/";
        const std::string results = work + "/results/asap7/hcg_ctrl/base/";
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
        bench::print("flow_seconds", seconds);
    } catch (const std::exception& error) {
        std::cerr << "flow: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
