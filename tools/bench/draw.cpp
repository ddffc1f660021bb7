// Measurements of the slice's blocks on one mismatch draw
#include "draw.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "dac.hpp"
#include "measure.hpp"

namespace collevel {

namespace {

// The middle point sets the zero code and the error before trim, so it gets the finest
// search (0.47 mV). The outer points only shape the table towards the outer levels, and
// 8 steps resolve them to 1.3 and 1.6 mV.
const std::vector<double> referral_points = {-0.3, -0.15, 0, 0.15, 0.3};
const std::vector<int> referral_steps = {8, 8, 10, 8, 8};

// How far a draw's outer point may lie from its middle point plus the expected rise. On
// draws 1 to 4 at tt the outer points lay up to 23 mV from the nominal slicer's rise, and a
// band of 20 mV either side cost the fewest transients, including the searches run again.
// Replayed on the same draws at tt and ff_cold, the band about slicer 0's own rise costs
// 34 transients a slicer, slicer 0's full 42 included, against 42 without a band.
constexpr double referral_spread = 0.02;

}  // namespace

std::string draw_name(int seed) { return seed == 0 ? "nominal" : "draw" + std::to_string(seed); }

Draw slice_draw(int seed, int count) {
    Draw draw;
    draw.seed = seed;
    for (const char* block : {"xterm", "xbias", "xctle", "xref"}) draw.alias[block] = std::string("xrx.") + block;
    for (int i = 0; i < count; ++i)
        for (const char* block : {"xdac", "xsl", "xsr"})
            draw.alias[block + std::to_string(i)] = std::string("xrx.") + block + std::to_string(i);
    return draw;
}

FrontEnd measure_front_end(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& dir) {
    std::string deck = "* collevel-rx front-end offset, " + draw_name(seed) + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n.options rshunt=1e9\n";
    deck += "Vdd vdd 0 {vdd}\nIref 0 iref 50u\nRref iref 0 100k\nVcal cal_short 0 {vdd}\n";
    deck += "* both pads on one node, as behind the AC caps at DC\n";
    deck += front_end_lines("pad", "pad", "iref", "vdd", product_boost, corner.vdd);
    for (const char* net : {"vip", "vin", "vop", "von", "vcm", "vbn_ctle"})
        deck += std::string("Cw") + net + " " + net + " 0 {wire*wirescale}\n";
    deck += ".control\n";
    for (const char* mode : {"cal", "run"}) {
        if (std::string(mode) == "run") deck += "alter vcal dc = 0\n";
        deck += "op\nset opname = $curplot\nsetplot const\n"
                "let offset = {$opname}.v(vop) - {$opname}.v(von)\n"
                "let cm = ({$opname}.v(vop) + {$opname}.v(von)) / 2\n"
                "destroy $opname\n"
                "echo frontend " + std::string(mode) + " $&offset $&cm\n";
    }
    deck += "echo analysis_done\n.endc\n.end\n";
    write_text(dir + "/frontend.sp", flatten_deck(library, deck, slice_draw(seed, 0)));
    run_ngspice(dir, "frontend.sp", "frontend.log");
    return read_front_end(read_text(dir + "/frontend.log"));
}

namespace {

// Slicer i with its latch, its own input and threshold sources, and the bench clock
std::string slicer_lines(int i, double input_cm) {
    std::string s = std::to_string(i);
    std::string lines = "Vip" + s + " vipsrc" + s + " 0 " + number(input_cm) + "\nRip" + s + " vipsrc" + s + " vip" + s + " 400\n";
    lines += "Vin" + s + " vinsrc" + s + " 0 " + number(input_cm) + "\nRin" + s + " vinsrc" + s + " vin" + s + " 400\n";
    lines += "Vthp" + s + " vthp" + s + " 0 0.5\nVthn" + s + " vthn" + s + " 0 0.5\n";
    lines += "Rclk" + s + " clksrc clk" + s + " 50\n";
    lines += "Xsl" + s + " vip" + s + " vin" + s + " vthp" + s + " vthn" + s + " clk" + s + " outp" + s + " outn" + s +
             " vdd 0 slicer\n";
    lines += "Xsr" + s + " outn" + s + " outp" + s + " q" + s + " qb" + s + " vdd 0 srlatch\n";
    return lines;
}

std::string trip_deck_head(const Corner& corner, int seed, const std::string& what) {
    std::string deck = "* collevel-rx " + what + ", " + draw_name(seed) + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    return deck + "Vdd vdd 0 {vdd}\nVclk clksrc 0 PULSE(0 {vdd} 25p 15p 15p 47.5p 125p)\n";
}

}  // namespace

std::vector<TripSet> first_slicer_sets(const std::vector<TripSet>& sets) {
    std::vector<TripSet> first = sets;
    for (auto& set : first) {
        if (set.vthp.empty() || set.vthn.empty() || set.low.empty() || set.high.empty())
            throw std::runtime_error("trip set " + set.name + " has no slicer");
        for (auto* list : {&set.vthp, &set.vthn, &set.low, &set.high}) list->resize(1);
        set.guess.clear();
        set.spread = 0;
        set.guess_after.clear();
    }
    return first;
}

std::vector<TripSet> seeded_sets(const std::vector<TripSet>& sets,
                                 const std::map<std::string, std::vector<double>>& first) {
    auto trip_of = [&](const std::string& name) {
        auto found = first.find(name);
        if (found == first.end() || found->second.empty() || !std::isfinite(found->second[0]))
            throw std::runtime_error("slicer 0 has no trip in set " + name);
        return found->second[0];
    };
    std::vector<TripSet> seeded = sets;
    for (auto& set : seeded) {
        if (!set.guess.empty() || !(set.spread > 0)) continue;
        double rise = trip_of(set.name) - (set.guess_after.empty() ? 0 : trip_of(set.guess_after));
        set.guess.assign(set.vthp.size(), rise);
    }
    return seeded;
}

std::map<std::string, std::vector<double>> measure_trips_alone(const Corner& corner, const SubcircuitLibrary& library,
                                                               int seed, const std::vector<TripSet>& sets, int steps,
                                                               double input_cm, const std::string& dir,
                                                               const std::string& name) {
    int count = sets.front().vthp.size();
    auto search = [&](int i, const std::vector<TripSet>& own) {
        std::string s = std::to_string(i);
        std::string deck = trip_deck_head(corner, seed, "slicer " + s + " trip points") + slicer_lines(i, input_cm);
        deck += ".control\n" + slicer_search_control(own, i, input_cm, steps) + "echo analysis_done\n.endc\n.end\n";
        write_text(dir + "/" + name + s + ".sp", flatten_deck(library, deck, slice_draw(seed, count)));
        run_ngspice(dir, name + s + ".sp", name + s + ".log");
        return read_text(dir + "/" + name + s + ".log");
    };

    // slicer 0 in full first, when its trips are to give the others their guesses
    std::vector<TripSet> searched = sets;
    std::string logs;
    int next = 0;
    bool seeded = std::any_of(sets.begin(), sets.end(),
                              [](const TripSet& set) { return set.guess.empty() && set.spread > 0; });
    if (seeded) {
        std::vector<TripSet> first = first_slicer_sets(sets);
        logs = search(0, first);
        searched = seeded_sets(sets, read_trips(logs, first, steps));
        next = 1;
    }
    for (int i = next; i < count; ++i) logs += search(i, searched);
    return read_trips(logs, sets, steps);
}

DrawMeasure measure_draw(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                         const SlicerReferral* expected) {
    std::string dir = make_folder(corner.dir, "trim_" + draw_name(seed));
    DrawMeasure measure;
    measure.front = measure_front_end(corner, library, seed, dir);
    measure.bank = measure_dac_bank(corner, library, seed, count, dir);
    if (expected && expected->input_threshold.size() != referral_points.size())
        throw std::runtime_error("the expected referral has " + std::to_string(expected->input_threshold.size()) +
                                 " points");

    // Referral about each slicer's own DAC common mode at code 128. The middle point comes
    // first, since the outer points are sought about it, each near the middle point plus
    // the expected referral's rise, or slicer 0's own when none is given.
    std::vector<TripSet> sets;
    for (size_t k : {2, 0, 1, 3, 4}) {
        TripSet set;
        set.name = "referral" + std::to_string(k);
        set.steps = referral_steps[k];
        double difference = referral_points[k];
        for (int i = 0; i < count; ++i) {
            double cm = 0.5 * (measure.bank.vthp[i][128] + measure.bank.vthn[i][128]);
            set.vthp.push_back(cm + difference / 2);
            set.vthn.push_back(cm - difference / 2);
            set.low.push_back(referral_window(difference)[0]);
            set.high.push_back(referral_window(difference)[1]);
        }
        if (k != 2) {
            if (expected) set.guess.assign(count, expected->input_threshold[k] - expected->input_threshold[2]);
            set.spread = referral_spread;
            set.guess_after = "referral2";
        }
        sets.push_back(set);
    }
    auto trips = measure_trips_alone(corner, library, seed, sets, referral_steps[2], measure.front.output_cm, dir,
                                     "referral");
    for (int i = 0; i < count; ++i) {
        SlicerReferral referral;
        referral.dac_difference = referral_points;
        for (size_t k = 0; k < referral_points.size(); ++k)
            referral.input_threshold.push_back(trips["referral" + std::to_string(k)][i]);
        std::vector<double> table;
        for (int code = 0; code < dac_codes; ++code)
            table.push_back(referral.at(measure.bank.vthp[i][code] - measure.bank.vthn[i][code]));
        measure.referral.push_back(referral);
        measure.table.push_back(table);
    }
    return measure;
}

}  // namespace collevel
