#include "spice.hpp"

#include <cstdio>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace collevel {

const std::vector<double>& Table::column(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw std::runtime_error("no vector " + name + " in simulation output");
}

bool Table::has(const std::string& name) const {
    for (const auto& n : names)
        if (n == name) return true;
    return false;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << text;
    if (!out) throw std::runtime_error("write failed: " + path);
}

static double parse_number(const std::string& field, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0')
        throw std::runtime_error("not a number '" + field + "' in " + where);
    return value;
}

Table read_wrdata(const std::string& path, size_t minimum_rows) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("missing simulation output " + path);
    Table table;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error("empty simulation output " + path);
    std::istringstream header(line);
    std::string name;
    while (header >> name) table.names.push_back(name);
    if (table.names.size() < 2) throw std::runtime_error("no vector names in " + path);
    table.columns.resize(table.names.size());

    size_t row = 0;
    while (std::getline(in, line)) {
        ++row;
        std::istringstream fields(line);
        std::vector<std::string> items;
        std::string item;
        while (fields >> item) items.push_back(item);
        if (items.empty()) continue;
        if (items.size() != table.names.size())
            throw std::runtime_error("row " + std::to_string(row) + " of " + path + " has " +
                                     std::to_string(items.size()) + " fields, expected " +
                                     std::to_string(table.names.size()));
        for (size_t i = 0; i < items.size(); ++i)
            table.columns[i].push_back(parse_number(items[i], path));
    }
    if (table.rows() < minimum_rows) throw std::runtime_error("no data rows in " + path);
    return table;
}

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("missing log " + path);
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string name, equals, value;
        if (!(fields >> name >> equals >> value) || equals != "=") continue;
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (end != value.c_str() && *end == '\0') figures[name] = number;
    }
    return figures;
}

std::map<std::string, std::string> read_text_fields(const std::string& text) {
    std::map<std::string, std::string> fields;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        size_t equals = line.find(" = ");
        if (equals != std::string::npos) fields[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return fields;
}

static void write_spiceinit(const std::string& dir) {
    const char* root = std::getenv("PDK_ROOT");
    std::string pdk = root ? root : "/opt/pdk";
    write_text(dir + "/.spiceinit", "set num_threads=1\nosdi " + pdk + "/asap7/models/osdi/bsimcmg.osdi\n");
}

namespace {

std::mutex costs_lock;
std::vector<SimulationCost> costs;

// A shell command in a child of its own, so that its CPU time can be read apart from the
// other thread's runs. Returns the wait status, or -1 when the child could not start.
int run_shell(const std::string& command, double& cpu) {
    const char* text = command.c_str();
    pid_t child = fork();
    if (child < 0) return -1;
    if (child == 0) {
        execl("/bin/sh", "sh", "-c", text, static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    rusage usage{};
    while (wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR) return -1;
    cpu = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    return status;
}

}  // namespace

std::vector<SimulationCost> simulation_costs() {
    std::lock_guard<std::mutex> hold(costs_lock);
    return costs;
}

void write_simulation_costs(const std::string& path) {
    std::string listing;
    char line[64];
    for (const auto& cost : simulation_costs()) {
        std::snprintf(line, sizeof line, "%.2f ", cost.cpu);
        listing += line + cost.dir + "/" + cost.deck + "\n";
    }
    write_text(path, listing);
}

static void simulate(const std::string& dir, const std::string& deck, const std::string& log) {
    std::string command = "cd '" + dir + "' && ngspice -b '" + deck + "' > '" + log + "' 2>&1";
    double cpu = 0;
    int status = run_shell(command, cpu);
    {
        std::lock_guard<std::mutex> hold(costs_lock);
        costs.push_back({dir, deck, cpu});
    }
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice failed on " + dir + "/" + deck + ", see " + log);

    // An aborted transient can still exit 0, and a device line that ngspice cannot read
    // is dropped with a warning.
    std::string text = read_text(dir + "/" + log);
    for (const char* bad : {"simulation(s) aborted", "Timestep too small", "Error on line", "ERROR",
                            "Error:", "failed!", "instance line, ignored"}) {
        if (text.find(bad) != std::string::npos)
            throw std::runtime_error(std::string("ngspice reported '") + bad + "' in " + dir + "/" + log);
    }
    if (text.find("analysis_done") == std::string::npos)
        throw std::runtime_error("ngspice never finished its analysis in " + dir + "/" + log);
}

void run_ngspice(const std::string& dir, const std::string& deck, const std::string& log) {
    write_spiceinit(dir);
    simulate(dir, deck, log);
}

}  // namespace collevel
