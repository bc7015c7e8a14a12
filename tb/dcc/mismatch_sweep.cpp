#include "process.hpp"
#include "sweep_report.hpp"

#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include <sys/types.h>

namespace fs = std::filesystem;
using sweep::Failure;

namespace {

struct Options {
    std::string action;
    std::string run_folder;
    std::string output;
    sweep::Settings settings;
};

const char* usage = "usage: dcc_sweep sweep|report RUN_FOLDER OUTPUT_MARKDOWN [--corners ss,tt,ff] [--seeds 32]";

Options read_options(int argc, char** argv)
{
    Options options;
    std::vector<std::string> words;
    std::string corners = "ss,tt,ff";
    int seeds = 32;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word == "--corners" && k + 1 < argc)
            corners = argv[++k];
        else if (word == "--seeds" && k + 1 < argc)
            seeds = std::stoi(argv[++k]);
        else if (word.rfind("--", 0) == 0)
            throw Failure(std::string("unknown option ") + word + "\n" + usage);
        else
            words.push_back(word);
    }
    if (words.size() != 3 || (words[0] != "sweep" && words[0] != "report"))
        throw Failure(usage);
    options.action = words[0];
    options.run_folder = fs::absolute(words[1]).string();
    options.output = words[2];
    options.settings = sweep::read_settings(corners, seeds);
    return options;
}

// the commit the sweep runs on, marked when the output path's sources differ from it
std::string commit_name(const std::string& run_folder)
{
    process::Child head;
    head.arguments = {"git", "rev-parse", "--short=12", "HEAD"};
    head.output = run_folder + "/commit";
    head.errors = run_folder + "/git.err";
    if (process::run(head) != 0)
        throw Failure("git rev-parse failed, see " + head.errors);
    std::string commit = process::read_file(head.output);
    while (!commit.empty() && commit.back() == '\n')
        commit.pop_back();

    process::Child diff;
    diff.arguments = {"git", "diff", "--quiet", "HEAD", "--", "spice", "tb/dcc", "rtl/hcg_dcc.sv"};
    diff.output = run_folder + "/git.err";
    const int status = process::run(diff);
    if (status == 1)
        commit += " with uncommitted changes to the output path";
    else if (status != 0)
        throw Failure("git diff failed, see " + diff.output);
    fs::remove(run_folder + "/git.err");
    return commit;
}

// every batch of a corner at once, one ngspice process each
void run_corner(const Options& options, const std::string& corner, const std::string& root)
{
    std::vector<pid_t> batches;
    for (int first : sweep::first_seeds(options.settings)) {
        const std::string batch = options.run_folder + "/" + sweep::batch_name(corner, first);
        fs::remove_all(batch);
        process::Child child;
        child.arguments = {"make",
                           "--no-print-directory",
                           "run-bench",
                           "COMMAND=" + root + "/build/tb/dcc --first-seed " + std::to_string(first) + " --no-wire2",
                           "CORNER=" + corner,
                           "RUN=" + batch};
        child.output = batch + ".out";
        child.errors = batch + ".err";
        try {
            batches.push_back(process::start(child));
        } catch (const process::Failure&) {
            for (pid_t started : batches)
                process::wait(started);
            throw;
        }
    }
    bool failed = false;
    for (pid_t batch : batches)
        failed = process::wait(batch) != 0 || failed;
    if (failed)
        throw Failure("a batch at " + corner + " failed, see " + options.run_folder + "/" + corner + "_*.err");
}

}

int main(int argc, char** argv)
{
    try {
        const Options options = read_options(argc, argv);
        if (options.action == "sweep") {
            const std::string root = fs::current_path().string();
            if (!fs::is_regular_file(root + "/build/tb/dcc"))
                throw Failure("no " + root + "/build/tb/dcc: run from the project's root after make dcc");
            fs::create_directories(options.run_folder);
            process::write_file(options.run_folder + "/commit", commit_name(options.run_folder) + "\n");
            for (const std::string& corner : options.settings.corners)
                run_corner(options, corner, root);
        }

        const sweep::Report report = sweep::write_report(options.run_folder, options.settings);
        process::write_file(options.output, report.markdown);
        for (const std::string& message : report.messages)
            std::cerr << message << "\n";
        std::cout << "dcc-sweep: wrote " << options.output << "\n";
        return report.complete ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "dcc-sweep: " << error.what() << "\n";
        return 1;
    }
}
