#pragma once

#include <map>
#include <string>

namespace flow {

// every "key": number pair of an ORFS metrics file, which is one flat JSON object
std::map<std::string, double> read_metrics(const std::string& text);

// the value of key, or a bench::Failure that names the file
double metric(const std::map<std::string, double>& metrics, const std::string& key, const std::string& file);

// the worst of the paths that one report_checks section of an ORFS report prints, one for
// each path group, with the corner of that path
struct Path {
    double slack = 0.0;
    std::string corner;
};
Path worst_path(const std::string& report, const std::string& heading, const std::string& file);

// the "worst slack max" line of the report_worst_slack section that heading names
double worst_slack(const std::string& report, const std::string& heading, const std::string& file);

// total power in W of one corner in the report_power tables of an ORFS report
double corner_power(const std::string& report, const std::string& corner, const std::string& file);

// violations in the detailed router's DRC report, one "violation type:" record each
int drc_violations(const std::string& report);

// the violation count of the detailed router's last iteration in its log
int routed_violations(const std::string& log, const std::string& file);

}
