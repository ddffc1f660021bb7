// The corner and folders that signoff hands a command bench
#pragma once
#include <string>

namespace collevel {

struct Corner {
    std::string name;     // SIGNOFF_CORNER
    std::string header;   // SIGNOFF_HEADER: models, temperature and corner params
    std::string netlist;  // SIGNOFF_NETLIST: the leaf cells
    std::string dir;      // SIGNOFF_DIR: this run's folder
    std::string root;     // the project's root (the command starts there)
    double vdd = 0;
    double rscale = 1, cscale = 1, wire = 0;
};

// Throws when a variable that the bench needs is missing.
Corner corner_from_environment();

// Deck lines shared by every bench deck: header, wire scale and cells.
std::string deck_preamble(const Corner& corner, double wirescale, bool with_parents,
                          const std::string& top = "");

std::string make_folder(const std::string& parent, const std::string& name);

double cpu_seconds();

}  // namespace collevel
