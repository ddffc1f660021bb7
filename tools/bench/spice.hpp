// ngspice runs and their outputs
#pragma once
#include <map>
#include <string>
#include <vector>

namespace collevel {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

// Reads a file written by `wrdata` with wr_singlescale and wr_vecnames set.
// Throws on a missing file, a short row, a field that is not a number or fewer rows than
// minimum_rows (one for an operating point).
Table read_wrdata(const std::string& path, size_t minimum_rows = 2);

// Reads `name = number` lines from a log; later lines win.
std::map<std::string, double> read_figures(const std::string& path);

// Every "name = value" line of a text, value as written
std::map<std::string, std::string> read_text_fields(const std::string& text);

// Runs `ngspice -b deck` in dir with one thread and the kit's OSDI models.
// Throws when ngspice fails, aborts or never reaches the end of its analysis.
void run_ngspice(const std::string& dir, const std::string& deck, const std::string& log);

// CPU seconds (user and system) of one ngspice run, failed runs included
struct SimulationCost {
    std::string dir, deck;
    double cpu = 0;
};

// Every ngspice run of this process so far, in the order they ended
std::vector<SimulationCost> simulation_costs();

// Writes every ngspice run's CPU seconds and folder, one a line, to path
void write_simulation_costs(const std::string& path);

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

}  // namespace collevel
