#include "corner.hpp"

#include <cerrno>
#include <cstdlib>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/stat.h>
#include <unistd.h>

namespace collevel {

static std::string required(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("missing environment variable ") + name);
    return value;
}

static double required_number(const char* name) {
    std::string text = required(name);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (*end != '\0') throw std::runtime_error(std::string(name) + " is not a number: " + text);
    return value;
}

Corner corner_from_environment() {
    Corner corner;
    corner.name = required("SIGNOFF_CORNER");
    corner.header = required("SIGNOFF_HEADER");
    corner.netlist = required("SIGNOFF_NETLIST");
    corner.dir = required("SIGNOFF_DIR");
    corner.vdd = required_number("SIGNOFF_VDD");
    corner.rscale = required_number("SIGNOFF_RSCALE");
    corner.cscale = required_number("SIGNOFF_CSCALE");
    corner.wire = required_number("SIGNOFF_WIRE");
    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer)) throw std::runtime_error("cannot read the working folder");
    corner.root = buffer;
    return corner;
}

std::string deck_preamble(const Corner& corner, double wirescale, bool with_parents,
                          const std::string& top) {
    std::string text;
    text += ".include \"" + corner.header + "\"\n";
    text += ".param wirescale=" + std::to_string(wirescale) + "\n";
    text += ".include \"" + corner.netlist + "\"\n";
    if (with_parents) {
        text += ".include \"" + corner.root + "/cells/demux14.sp\"\n";
        text += ".include \"" + (top.empty() ? corner.root + "/cells/rx_top.sp" : top) + "\"\n";
    }
    return text;
}

std::string make_folder(const std::string& parent, const std::string& name) {
    std::string path = parent + "/" + name;
    if (mkdir(path.c_str(), 0755) != 0 && errno != EEXIST)
        throw std::runtime_error("cannot make folder " + path);
    return path;
}

double cpu_seconds() {
    double total = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                 usage.ru_stime.tv_usec * 1e-6;
    }
    return total;
}

}  // namespace collevel
