#include "bench_log.hpp"
#include "process.hpp"

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> sources = {"hcg_ctrl", "hcg_seq",  "hcg_fd",  "hcg_sar", "hcg_pi",
                                          "hcg_lock", "hcg_regs", "hcg_dcc", "hcg_dtc", "hcg_cosim"};
const std::vector<std::string> benches = {"hcg_ctrl_tb", "hcg_reset_tb"};

}

int main()
{
    try {
        const std::string root = fs::current_path().string();
        const char* signoff_dir = std::getenv("SIGNOFF_DIR");
        const std::string dir = signoff_dir && *signoff_dir ? signoff_dir : root + "/build/logic";
        fs::create_directories(dir);

        // build
        for (const std::string& bench : benches) {
            process::Child build;
            build.arguments = {"iverilog", "-g2012", "-o", dir + "/" + bench + ".vvp",
                               root + "/tb/logic/" + bench + ".sv"};
            for (const std::string& source : sources)
                build.arguments.push_back(root + "/rtl/" + source + ".sv");
            build.output = dir + "/" + bench + ".build.log";
            if (process::run(build) != 0) {
                std::cerr << process::read_file(build.output);
                throw logic::Failure(bench + " did not build");
            }
        }

        // run, both before any verdict
        const auto start = std::chrono::steady_clock::now();
        std::vector<int> status;
        for (const std::string& bench : benches) {
            process::Child run;
            run.arguments = {"vvp", "-n", dir + "/" + bench + ".vvp"};
            run.output = dir + "/" + bench + ".log";
            status.push_back(process::run(run));
        }
        const auto seconds = std::chrono::duration_cast<std::chrono::seconds>(std::chrono::steady_clock::now() - start);

        const std::string control_file = dir + "/hcg_ctrl_tb.log";
        const std::string reset_file = dir + "/hcg_reset_tb.log";
        const std::string control_text = process::read_file(control_file);
        const std::string reset_text = process::read_file(reset_file);
        for (const std::string& line : logic::failure_lines(control_text, control_file))
            std::cerr << line << "\n";
        for (const std::string& line : logic::failure_lines(reset_text, reset_file))
            std::cerr << line << "\n";

        logic::ControlResult control;
        try {
            if (status[0] != 0)
                throw logic::Failure("hcg_ctrl_tb exited with status " + std::to_string(status[0]));
            control = logic::read_control_log(control_text, control_file);
        } catch (const logic::Failure& error) {
            throw logic::Failure("the logic bench did not finish, see " + control_file + " (" + error.what() + ")");
        }
        int unknowns = 0;
        try {
            if (status[1] != 0)
                throw logic::Failure("hcg_reset_tb exited with status " + std::to_string(status[1]));
            unknowns = logic::read_reset_log(reset_text, reset_file);
        } catch (const logic::Failure& error) {
            throw logic::Failure("the reset test did not finish, see " + reset_file + " (" + error.what() + ")");
        }

        // a listed miss is still a failed check here
        std::cout << "checks = " << control.passed + control.failed + control.listed_misses << "\n";
        std::cout << "failures = " << control.failed + control.listed_misses << "\n";
        std::cout << "listed_misses = " << control.listed_misses << "\n";
        std::cout << "reset_unknowns = " << unknowns << "\n";
        std::cout << "cold_start_us_max = " << control.worst_cold_start_us << "\n";
        std::cerr << "logic bench and reset test ran in " << seconds.count() << " s\n";
    } catch (const std::exception& error) {
        std::cerr << "logic bench: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
