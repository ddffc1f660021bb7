// Flat netlists with a mismatch draw on every transistor instance
#pragma once
#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace collevel {

// A draw: seed 0 is nominal devices. Every transistor inside a subcircuit instance gets
// delvtrand = sigma * z, where z is a standard normal taken from a hash of the seed and
// the device's hierarchical path. A device therefore has the same shift in every deck
// that places it under the same path.
struct Draw {
    std::uint64_t seed = 0;
    double sigma_v = 0.012;
    // Top-level instance name -> the path its devices are drawn under, so that a block
    // placed alone (Xsl0) draws as it does inside the slice (xrx.xsl0).
    std::map<std::string, std::string> alias;
};

// Standard normal deviate for one device path, the same on every host and library.
double draw_normal(std::uint64_t seed, const std::string& path);

class SubcircuitLibrary {
public:
    SubcircuitLibrary();
    ~SubcircuitLibrary();

    // Reads .subckt definitions, following .include lines relative to the file.
    void add_file(const std::string& path);
    void add_text(const std::string& text, const std::string& source);
    bool has(const std::string& name) const;

    // Adds `name`, a copy of `cell` in which instances that connect the same nets, once each
    // port in `ties` is read as the port it maps to, become one instance with m=count. The
    // tied ports must sit at one static level and the devices must be nominal, so that the
    // merged instances carry equal voltages.
    void add_merged(const std::string& cell, const std::string& name, const std::map<std::string, std::string>& ties);

    struct Subcircuit;

private:
    friend std::string flatten_deck(const SubcircuitLibrary&, const std::string&, const Draw&);
    std::map<std::string, std::shared_ptr<Subcircuit>> top_;
};

// The deck with every X line of a library subcircuit expanded down to its devices.
// Other lines pass through. Transistor names become N.<path>, as ngspice names them.
// An X line may end in m=<count> on nominal devices, and every element under it then
// carries that multiplier. ngspice's own m on an X line leaves the OSDI transistors out.
std::string flatten_deck(const SubcircuitLibrary& library, const std::string& deck, const Draw& draw);

// Top-level transistors that agree in nodes, model and parameters are one device in
// parallel: the first keeps its place with m set to their total, and the rest go. On
// nominal devices this leaves the circuit as it was and costs a fraction of the time.
// Devices of a draw each carry their own delvtrand, so they stay apart.
std::string merge_parallel_transistors(const std::string& deck);

}  // namespace collevel
