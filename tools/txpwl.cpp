#include "txpwl.hpp"

#include "prbs.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace txpwl {

namespace {

struct Point {
    double time;
    double level;
};

void check_timing(const Options& options)
{
    if (!(options.edge_time > 0 && options.edge_time < options.symbol_time))
        throw std::invalid_argument("edge must be shorter than a symbol");
    if (options.start < 0)
        throw std::invalid_argument("start must not be negative");
}

// Corners of the differential waveform, with a point before and after every edge
std::vector<Point> corners(const std::vector<int>& slots, const Options& options)
{
    std::vector<double> levels;
    for (int symbol : slots) {
        if (symbol != 0)
            prbs::bits_from_symbol(symbol);
        levels.push_back(options.outer_level * symbol / 3.0);
    }
    levels.push_back(0.0);

    std::vector<Point> points{{0.0, 0.0}};
    double previous = 0.0;
    for (size_t index = 0; index < levels.size(); ++index) {
        if (levels[index] == previous)
            continue;
        const double time = options.start + index * options.symbol_time;
        if (time > points.back().time)
            points.push_back({time, previous});
        points.push_back({time + options.edge_time, levels[index]});
        previous = levels[index];
    }
    return points;
}

void write_source(std::ostream& out, const char* name, const char* node,
                  const std::vector<Point>& points, double common_mode, double sign)
{
    out << name << " " << node << " 0 PWL(";
    char text[64];
    for (size_t index = 0; index < points.size(); ++index) {
        if (index > 0 && index % 4 == 0)
            out << "\n+";
        const double volts = common_mode + sign * points[index].level / 2;
        std::snprintf(text, sizeof text, " %.4fp %.6f", points[index].time * 1e12, volts);
        out << text;
    }
    out << ")\n";
}

}  // namespace

std::vector<int> symbol_slots(const Options& options)
{
    if (options.symbols <= 0)
        throw std::invalid_argument("symbol count must be positive");
    if (options.isolated < 0)
        return prbs::pam4_symbols(options.symbols);

    if (options.isolated >= options.symbols)
        throw std::invalid_argument("isolated symbol lies past the last symbol");
    prbs::bits_from_symbol(options.isolated_level);
    std::vector<int> slots(options.symbols, 0);
    slots[options.isolated] = options.isolated_level;
    return slots;
}

std::string tx_pwl(const std::vector<int>& slots, const Options& options)
{
    check_timing(options);
    const std::vector<Point> points = corners(slots, options);
    std::ostringstream out;
    out << "* Bench transmitter, " << slots.size() << " symbols from " << options.start * 1e12 << " ps\n";
    write_source(out, "Vtxp", "txp", points, options.common_mode, +1.0);
    write_source(out, "Vtxn", "txn", points, options.common_mode, -1.0);
    return out.str();
}

std::string tx_pwl(const Options& options)
{
    return tx_pwl(symbol_slots(options), options);
}

void write_tx_pwl(const std::string& path, const Options& options)
{
    std::ofstream file(path);
    file << tx_pwl(options);
    if (!file.flush())
        throw std::runtime_error("cannot write " + path);
}

}  // namespace txpwl
