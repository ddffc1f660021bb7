// Judging one crossed-corner ngspice run from its exit code and log
#pragma once
#include <sstream>
#include <string>

namespace collevel {

// Why the run failed, or an empty string when it passed. Every crossed deck prints
// analysis_done on a line of its own only after each of its transients reached its stop
// time, because an aborted or paused transient can still exit 0.
inline std::string crossed_run_failure(int exit_code, const std::string& log) {
    if (log.find("before its stop time") != std::string::npos) return "a transient ended before its stop time";
    if (exit_code != 0) return "ngspice exited with code " + std::to_string(exit_code);
    for (const char* bad : {"Error", "aborted", "Timestep too small"})
        if (log.find(bad) != std::string::npos) return std::string("ngspice reported '") + bad + "'";

    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line == "analysis_done") return "";
    }
    return "no analysis_done line, so the deck never reached its end";
}

}  // namespace collevel
