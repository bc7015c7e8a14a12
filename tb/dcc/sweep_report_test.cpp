#include "checks.hpp"
#include "process.hpp"
#include "sweep_report.hpp"

#include <functional>
#include <string>

namespace {

std::string cases = "tests/cases/dcc-sweep";

using checks::check;

void throws(const std::function<void()>& body, const std::string& name, const std::string& fragment)
{
    checks::throws<sweep::Failure>(body, name, fragment);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    try {
        const sweep::Settings one = sweep::read_settings("tt", 8);

        // one batch of the dcc bench at tt, seeds 1 to 8
        const std::string batch_file = cases + "/one-batch/tt_1.out";
        const sweep::Batch batch = sweep::read_batch(process::read_file(batch_file), batch_file);
        check(batch.seeds.size() == 8, "eight seeds");
        check(batch.figures, "figures");
        check(!batch.dco.empty() && !contains(batch.dco, "probes"), "DCO line without its probes");
        check(!batch.nominal.empty(), "nominal path");
        const sweep::Report report = sweep::write_report(cases + "/one-batch", one);
        check(report.complete && report.messages.empty(), "whole report");
        check(report.markdown == process::read_file(cases + "/one-batch/expected.md"), "report as expected");

        // a batch with a seed line cut short
        throws([] { sweep::write_report(cases + "/garbled", sweep::read_settings("tt", 8)); }, "garbled seed line",
               "unparsed line");
        throws([] { sweep::read_batch("# wire 1, seed 3: codes tried 16 8, final code 12, spine duty 5o.1 %\n", "b"); },
               "letter in a duty", "unparsed line 1 of b");
        throws([] { sweep::read_batch("# wire 1, dco: band 24, fine 159, 7.99935 GHz\n", "b"); }, "DCO line cut short",
               "unparsed line 1 of b");
        throws([] { sweep::read_batch("duty_min_pct = \n", "b"); }, "figure with no number", "unparsed line 1 of b");

        // a batch that lost a seed and its figures, and a corner with no batch at all
        const sweep::Report short_report = sweep::write_report(cases + "/short", sweep::read_settings("tt,ss", 8));
        check(!short_report.complete, "short batch makes the report incomplete");
        check(short_report.messages.size() == 2 &&
                  contains(short_report.messages[0], "lists 7 of 8 seeds and has no figures") &&
                  contains(short_report.messages[1], "ss_1.out is missing"),
              "messages name what is missing");
        check(contains(short_report.markdown, "| tt | not run to the end | | | | | | | |") &&
                  contains(short_report.markdown, "| ss | not run to the end | | | | | | | |"),
              "incomplete corners in the summary");
        check(contains(short_report.markdown, "did not run to the end at tt and ss, so this file has no figures"),
              "incomplete corners named");
        check(!contains(short_report.markdown, "## tt"), "no seed table for an incomplete corner");

        // settings
        check(sweep::first_seeds(sweep::read_settings("ss,tt,ff", 32)) == std::vector<int>({1, 9, 17, 25}),
              "four batches for 32 seeds");
        throws([] { sweep::read_settings("tt", 12); }, "seed count not a whole batch", "multiple of 8");
        throws([] { sweep::read_settings("nokit", 8); }, "unknown corner", "unknown corner \"nokit\"");
        throws([] { sweep::read_settings("tt,tt", 8); }, "corner twice", "given twice");
        throws([] { sweep::write_report(cases + "/nokit", sweep::read_settings("tt", 8)); }, "no run folder",
               "cannot read");
    } catch (const std::exception& error) {
        checks::check(false, error.what());
    }
    return checks::summary("dcc_sweep_report");
}
