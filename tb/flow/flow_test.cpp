#include "flow_reports.hpp"

#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <string>

namespace {

// report excerpts in the form ORFS writes them
const std::string finish_report = R"report(
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 112.40

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: rst_sync[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: fd.count[0]$_DFFE_PN0P_
          (removal check against rising-edge clock ref_clk)
Path Group: asynchronous
Path Type: min
Corner: fast

                                 55.06   data required time
                                -80.10   data arrival time
-----------------------------------------------------------------------------
                                 25.04   slack (MET)


Startpoint: reg_write (input port clocked by ref_clk)
Endpoint: regs.restart$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: min
Corner: fast

                                 17.77   data required time
                                -30.93   data arrival time
-----------------------------------------------------------------------------
                                 13.16   slack (MET)



==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Startpoint: pi.q_fall[3]$_DFF_NN1_
            (falling edge-triggered flip-flop clocked by ref_clk)
Endpoint: pi.fine[6]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: max
Corner: slow

                               3939.43   data required time
                              -3827.03   data arrival time
-----------------------------------------------------------------------------
                                112.40   slack (MET)


Startpoint: divq_i (input port clocked by ref_clk)
Endpoint: fd.i_sync[0]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: path delay
Path Type: max
Corner: slow

                                300.00   data required time
                                -60.00   data arrival time
-----------------------------------------------------------------------------
                                240.00   slack (MET)



==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.34e-04   1.88e-05   1.12e-06   1.54e-04   0.5%
Combinational          1.61e-02   1.66e-02   1.10e-05   3.28e-02  99.5%
Clock                  6.97e-08   2.20e-06   2.00e-09   2.28e-06   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.63e-02   1.67e-02   1.21e-05   3.30e-02 100.0%
                          49.4%      50.6%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.18e-04   3.34e-05   5.68e-08   2.51e-04   0.4%
Combinational          2.78e-02   2.97e-02   6.46e-07   5.74e-02  99.6%
Clock                  1.18e-07   3.82e-06   5.84e-11   3.94e-06   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  2.80e-02   2.97e-02   7.03e-07   5.77e-02 100.0%
                          48.5%      51.5%       0.0%
)report";

const std::string violated_report = R"report(
==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Startpoint: pi.q_fall[3]$_DFF_NN1_
            (falling edge-triggered flip-flop clocked by ref_clk)
Endpoint: pi.fine[6]$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: max
Corner: slow

                               1939.43   data required time
                              -2680.91   data arrival time
-----------------------------------------------------------------------------
                               -741.48   slack (VIOLATED)


Startpoint: rst_sync[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: dcc.code[4]$_DFFE_NN1P_
          (recovery check against falling-edge clock ref_clk)
Path Group: asynchronous
Path Type: max
Corner: fast

                               1983.04   data required time
                               -901.46   data arrival time
-----------------------------------------------------------------------------
                               1081.58   slack (MET)



==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
No paths found.

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.34e-04   1.88e-05   1.12e-06   1.54e-04   0.5%
----------------------------------------------------------------
Total                  1.63e-02   1.67e-02   1.21e-05   nan 100.0%
                          49.4%      50.6%       0.0%
)report";

const std::string floorplan_report = R"report(
==========================================================================
floorplan final report_wns
--------------------------------------------------------------------------
wns max -3234.88

==========================================================================
floorplan final report_worst_slack
--------------------------------------------------------------------------
worst slack max -3234.88

==========================================================================
floorplan final report_clock_min_period
--------------------------------------------------------------------------
ref_clk period_min = 3238.88 fmax = 308.75
)report";

const std::string garbled_floorplan_report = R"report(
==========================================================================
floorplan final report_worst_slack
--------------------------------------------------------------------------
worst slack max -inf

==========================================================================
floorplan final report_clock_min_period
--------------------------------------------------------------------------
worst slack max 104.03
)report";

const std::string metrics_text = R"report({
    "run__flow__platform__time_units": "1ps",
    "finish__timing__setup__tns": 0,
    "finish__timing__hold__tns": 0,
    "finish__timing__setup__ws": 112.4,
    "finish__timing__hold__ws": 13.1623,
    "finish__timing__drv__max_slew": 0,
    "finish__power__total": 0.0576897,
    "finish__design__instance__count": 9854
}
)report";

const std::string route_log = R"report([INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 213 violations.
[INFO DRT-0199]   Number of violations = 213.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
)report";

const std::string drc_report = R"report(violation type: Short
	srcs: net:_01234_ net:VSS 
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.25 ) on Layer M3
violation type: Metal Spacing
	srcs: net:_04321_ net:_01111_ 
	bbox = ( 30.0, 8.2 ) - ( 30.1, 8.25 ) on Layer M2
)report";

int passed = 0;
int failed = 0;

void check(const std::string& name, bool condition)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "failed: " << name << "\n";
    }
}

void check_throws(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
    } catch (const bench::Failure&) {
        check(name, true);
        return;
    }
    check(name, false);
}

bool near(double value, double expected)
{
    return std::abs(value - expected) < 1e-9 * std::max(1.0, std::abs(expected));
}

}

int main()
{
    try {
        const std::string& finish = finish_report;
        const std::string& violated = violated_report;

        // worst paths over the path groups of a section
        const flow::Path setup = flow::worst_path(finish, "finish report_checks -path_delay max", "finish.rpt");
        check("setup slack", near(setup.slack, 112.40));
        check("setup corner", setup.corner == "slow");
        const flow::Path hold = flow::worst_path(finish, "finish report_checks -path_delay min", "finish.rpt");
        check("hold slack over two groups", near(hold.slack, 13.16));
        check("hold corner", hold.corner == "fast");
        const flow::Path negative = flow::worst_path(violated, "finish report_checks -path_delay max", "violated.rpt");
        check("negative setup slack", near(negative.slack, -741.48));
        check_throws("section with no path", [&] {
            flow::worst_path(violated, "finish report_checks -path_delay min", "violated.rpt");
        });
        check_throws("missing section", [&] {
            flow::worst_path(finish, "finish report_checks -unconstrained", "finish.rpt");
        });

        // worst slack line of a stage
        check("floorplan worst slack",
              near(flow::worst_slack(floorplan_report, "floorplan final report_worst_slack", "fp.rpt"), -3234.88));
        check("worst slack of the final report",
              near(flow::worst_slack(finish, "finish report_worst_slack", "finish.rpt"), 112.40));
        check_throws("unreadable worst slack", [&] {
            flow::worst_slack(garbled_floorplan_report, "floorplan final report_worst_slack", "fp.rpt");
        });
        check_throws("worst slack only in the next section", [&] {
            flow::worst_slack(floorplan_report, "floorplan final report_wns", "fp.rpt");
        });
        check_throws("no worst slack line", [&] {
            flow::worst_slack(floorplan_report, "floorplan final report_clock_min_period", "fp.rpt");
        });
        check_throws("missing worst slack section", [&] {
            flow::worst_slack(violated_report, "floorplan final report_worst_slack", "violated.rpt");
        });

        // power tables
        check("slow corner power", near(flow::corner_power(finish, "slow", "finish.rpt"), 3.30e-02));
        check("fast corner power", near(flow::corner_power(finish, "fast", "finish.rpt"), 5.77e-02));
        check_throws("missing corner", [&] { flow::corner_power(finish, "typical", "finish.rpt"); });
        check_throws("unreadable total", [&] { flow::corner_power(violated, "slow", "violated.rpt"); });

        // metrics
        const auto metrics = flow::read_metrics(metrics_text);
        check("setup metric", near(flow::metric(metrics, "finish__timing__setup__ws", "metrics.json"), 112.4));
        check("hold metric", near(flow::metric(metrics, "finish__timing__hold__ws", "metrics.json"), 13.1623));
        check_throws("missing metric", [&] { flow::metric(metrics, "finish__timing__setup__ws__corner:slow", "m"); });
        check_throws("empty metrics", [&] { flow::metric(flow::read_metrics("{}"), "finish__power__total", "m"); });

        // routing
        check("last iteration count", flow::routed_violations(route_log, "route.log") == 2);
        check("drc records", flow::drc_violations(drc_report) == 2);
        check("empty drc report", flow::drc_violations("") == 0);
        check_throws("log with no count", [&] { flow::routed_violations("[INFO DRT-0198] Complete.\n", "log"); });
    } catch (const std::exception& error) {
        std::cout << "failed: " << error.what() << "\n";
        ++failed;
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
