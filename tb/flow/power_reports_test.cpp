#include "power_reports.hpp"
#include "checks.hpp"
#include "process.hpp"

#include <functional>
#include <string>

namespace {

std::string cases = "tests/cases/logic-power";

using checks::check;

void throws(const std::function<void()>& body, const std::string& name, const std::string& fragment)
{
    checks::throws<power::Failure>(body, name, fragment);
}

std::string read_case(const std::string& name)
{
    return process::read_file(cases + "/" + name);
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    try {
        // excerpts of the SDF that OpenSTA wrote for the routed netlist of commit d08a461, and
        // the file that the awk rewrite of commit ff7277a made of them
        const std::string sdf = read_case("typical_sta.sdf");
        const std::string rewritten = power::icarus_sdf(sdf, "typical_sta.sdf");
        check(rewritten == read_case("typical.sdf"), "SDF rewrite as before");
        check(rewritten.find("INTERCONNECT") == std::string::npos, "wire delays dropped");
        check(rewritten.find("TIMINGCHECK") == std::string::npos, "timing checks dropped");
        check(rewritten.find("COND") == std::string::npos, "conditions dropped");
        check(rewritten.find("(IOPATH A Y (0.0112:0.0118:0.0123) (0.0088:0.0093:0.0098))") != std::string::npos,
              "ps to ns");
        throws([] { power::icarus_sdf(read_case("garbled_delay.sdf"), "g.sdf"); }, "garbled delay",
               "unparsed delay \"1l.756\" on line 27 of g.sdf");
        throws([] { power::icarus_sdf(read_case("cut_short.sdf"), "c.sdf"); }, "SDF cut short",
               "c.sdf ends inside a block");
        throws([] { power::icarus_sdf("(DELAYFILE\n (TIMESCALE 1ps)\n)\n", "e.sdf"); }, "SDF with no cell",
               "no cell delay in e.sdf");
        throws([] { power::icarus_sdf("(DELAYFILE\n    (IOPATH A Y (1.0:2.0) (1:2:3))\n)\n", "t.sdf"); },
               "two values", "a delay with 2 values on line 2 of t.sdf");

        // OpenSTA's log and annotation report of the same run
        const std::string log = read_case("sta_gate.log");
        check(power::figure_line(log, "logic_power_typical_mw", "sta_gate.log") == "logic_power_typical_mw = 0.7205",
              "typical power line");
        check(power::figure_line(log, "logic_leakage_slow_mw", "sta_gate.log") == "logic_leakage_slow_mw = 0.7035",
              "slow leakage line");
        throws([&] { power::figure_line(log, "logic_power_typical_timed_mw", "sta_gate.log"); }, "figure not in log",
               "no logic_power_typical_timed_mw in sta_gate.log");
        throws([] { power::figure_line(read_case("garbled_power.log"), "logic_power_typical_mw", "p.log"); },
               "garbled figure", "unparsed line 48 of p.log");
        check(power::lines_starting(log, {"corner", "slow", "typical", "fast"}).size() == 13, "table lines");
        check(power::unannotated_pins(read_case("annotation.rpt"), "annotation.rpt") == 0, "annotated pins");
        throws([] { power::unannotated_pins(read_case("garbled_annotation.rpt"), "a.rpt"); }, "garbled annotation",
               "unparsed line 2 of a.rpt");
        throws([] { power::unannotated_pins("vcd 3\n", "a.rpt"); }, "no annotation count",
               "no unannotated count in a.rpt");

        // Icarus's log of the timed run
        const std::string timed = read_case("timed.log");
        check(power::sdf_messages(timed).empty(), "escaped-dot messages pass");
        check(power::escaped_dot_messages(timed) == 4, "escaped-dot messages counted");
        check(power::has_line(timed, "power_tb done"), "closing line");
        check(power::figure_line(timed, "window_locked_cycles", "timed.log") == "window_locked_cycles = 2000",
              "window line");
        const auto unread = power::sdf_messages(read_case("unread_delays.log"));
        check(unread.size() == 1 && unread[0] == "SDF ERROR: typical.sdf:21: Invalid/malformed COND",
              "other SDF message caught");
        check(!power::has_line("power_tb done early\n", "power_tb done"), "closing line in full");
    } catch (const std::exception& error) {
        checks::check(false, error.what());
    }
    return checks::summary("power_reports");
}
