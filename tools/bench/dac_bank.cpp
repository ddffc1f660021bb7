// DAC bank of the slice on one mismatch draw
#include "dac_bank.hpp"

#include <stdexcept>

#include "characterise.hpp"
#include "dac.hpp"
#include "draw.hpp"
#include "measure.hpp"
#include "mismatch.hpp"

namespace collevel {

namespace {
// Five time constants of the DAC's output pole at the slowest corner, as in the dac bench
constexpr double hold_time = 4.5e-9;
}  // namespace

// Pins of each DAC at every code, from one counter transient of the whole bank
DacBank measure_dac_bank(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                         const std::string& dir) {
    CounterTiming timing;
    timing.hold = hold_time;
    double stop = timing.read_at(dac_codes - 1) + 20e-12;
    std::string deck = "* collevel-rx threshold DAC bank, " + draw_name(seed) + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    deck += ".options method=trap reltol=1e-4 klu rshunt=1e9\n";
    deck += "Vdd vdd 0 {vdd}\nIref 0 iref 50u\nRref iref 0 100k\n";
    deck += "Xbias iref vbn_ctle vbn_dac vdd 0 bias\nXref vbn_dac vcs vdd 0 tdac_ref\n";
    deck += counter_sources(timing, corner.vdd);
    deck += "* slicers in reset as the loads\nVinput input 0 {0.5*vdd/0.7}\n";
    std::string names;
    for (int i = 0; i < count; ++i) {
        std::string s = std::to_string(i);
        deck += "Xdac" + s + " b7 b6 b5 b4 b3 b2 b1 b0 vcs vthp" + s + " vthn" + s + " vdd 0 tdac\n";
        deck += "Xsl" + s + " input input vthp" + s + " vthn" + s + " 0 outp" + s + " outn" + s + " vdd 0 slicer\n";
        deck += "Cwp" + s + " vthp" + s + " 0 {wire*wirescale}\nCwn" + s + " vthn" + s + " 0 {wire*wirescale}\n";
        names += " v(vthp" + s + ") v(vthn" + s + ")";
    }
    for (const char* net : {"vcs", "vbn_dac", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"})
        deck += std::string("Cw") + net + " " + net + " 0 {wire*wirescale}\n";
    deck += ".tran " + number(timing.hold / 8) + " " + number(stop) + " 0 1n\n";
    deck += ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata bank.txt" + names +
            "\necho analysis_done\n.endc\n.end\n";
    write_text(dir + "/bank.sp", flatten_deck(library, deck, slice_draw(seed, count)));
    run_ngspice(dir, "bank.sp", "bank.log");

    Table table = read_wrdata(dir + "/bank.txt");
    const auto& t = table.column("time");
    if (t.empty() || t.back() < timing.read_at(dac_codes - 1))
        throw std::runtime_error("the DAC bank's count ended before code 255");
    DacBank bank;
    for (int i = 0; i < count; ++i) {
        const auto& p = table.column("v(vthp" + std::to_string(i) + ")");
        const auto& n = table.column("v(vthn" + std::to_string(i) + ")");
        std::vector<double> up, down;
        for (int code = 0; code < dac_codes; ++code) {
            up.push_back(sample_at(t, p, timing.read_at(code)));
            down.push_back(sample_at(t, n, timing.read_at(code)));
        }
        bank.vthp.push_back(up);
        bank.vthn.push_back(down);
    }
    return bank;
}

}  // namespace collevel
