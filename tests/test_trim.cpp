// Known-answer tests of the trim bench's measurements
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <stdexcept>
#include <sstream>
#include <string>
#include <vector>

#include "bench/draw.hpp"
#include "bench/spice.hpp"
#include "bench/trim.hpp"
#include "check.hpp"

using namespace collevel;

static TripSet two_slicers(const std::string& name, double low, double high) {
    TripSet set;
    set.name = name;
    set.vthp = {0.55, 0.45};
    set.vthn = {0.45, 0.55};
    set.low = {low, low};
    set.high = {high, high};
    return set;
}

// The bisection that a search without a guess makes on an ideal slicer that trips at `trip`,
// on the window as the deck prints it
static double full_bisection(double low, double high, int steps, double trip) {
    double lo = std::stod(number(low)), hi = std::stod(number(high));
    for (int step = 0; step < steps; ++step) {
        double mid = (lo + hi) / 2;
        (mid > trip ? hi : lo) = mid;
    }
    return (lo + hi) / 2;
}

// An ideal slicer 3 on behavioural sources: it decides 1 when the input difference exceeds
// 0.8 (vthp - vthn) + offset, and the search runs on it in ngspice
static std::string ideal_slicer_log(const std::string& folder, const std::vector<TripSet>& sets, double offset) {
    std::filesystem::create_directories(folder);
    std::string deck = "* ideal slicer for the trip search\n";
    deck += "Vip3 vip3 0 0.5\nVin3 vin3 0 0.5\nVthp3 vthp3 0 0.5\nVthn3 vthn3 0 0.5\n";
    deck += "Bout outp3 0 V = (v(vip3) - v(vin3)) > (0.8 * (v(vthp3) - v(vthn3)) + " + number(offset) + ") ? 0.7 : 0\n";
    deck += "Vout outn3 0 0.35\n.control\n" + slicer_search_control(sets, 3, 0.5, 7) + "echo analysis_done\n.endc\n.end\n";
    write_text(folder + "/search.sp", deck);
    run_ngspice(folder, "search.sp", "search.log");
    return read_text(folder + "/search.log");
}

static TripSet one_set(const std::string& name, double vthp, double vthn, double low, double high) {
    TripSet set;
    set.name = name;
    set.vthp.assign(4, vthp);
    set.vthn.assign(4, vthn);
    set.low.assign(4, low);
    set.high.assign(4, high);
    return set;
}

static DrawErrors draw(std::vector<double> pretrim, std::vector<double> residual, std::vector<double> operating,
                       std::vector<double> reach) {
    DrawErrors errors;
    errors.pretrim = pretrim;
    errors.residual = residual;
    errors.operating = operating;
    errors.reach = reach;
    return errors;
}

int main(int argc, char** argv) {
    std::string cases = (argc > 1 ? argv[1] : std::string("tests/cases")) + "/trim/";
    std::string runs = std::filesystem::absolute(argc > 2 ? argv[2] : "build/test_trim_run").string();

    // trip points, sign kept and slicers in order
    std::vector<TripSet> sets = {two_slicers("zero", -0.05, 0.05)};
    auto trips = read_trips(read_text(cases + "trips.log"), sets, 8);
    check("trips: slicer 0", near(trips["zero"][0], 0.0125, 1e-12));
    check("trips: slicer 1 negative", near(trips["zero"][1], -0.0031, 1e-12));
    check("trips: missing slicer fails", throws([&] { read_trips(read_text(cases + "trips_missing.log"), sets, 8); }));
    check("trips: garbled value fails", throws([&] { read_trips(read_text(cases + "trips_garbled.log"), sets, 8); }));
    auto edge = sets;
    edge.push_back(two_slicers("edge", -0.1, 0.1));
    check("trips: trip at the window's end fails",
          throws([&] { read_trips(read_text(cases + "trips_edge.log"), edge, 8); }, "end of its window"));
    // 85 mV in a window of +-100 mV is clear of the end at 8 steps, not at 2
    check("trips: 85 mV clear of the end at 8 steps",
          !throws([&] { read_trips(read_text(cases + "trips_near_edge.log"), edge, 8); }));
    auto coarse = edge;
    coarse.back().steps = 2;
    check("trips: the end is judged by the set's own steps",
          throws([&] { read_trips(read_text(cases + "trips_near_edge.log"), coarse, 8); }, "end of its window"));

    // Guessed searches on an ideal slicer whose trips are 0.8 (vthp - vthn) + 4.321 mV: 4.321 mV
    // at zero, 84.321 mV at vthp - vthn = 100 mV. Each must give the trip of the search
    // without a guess, with fewer transients when the guess holds.
    double offset = 4.321e-3;
    TripSet plain = one_set("plain", 0.5, 0.5, -0.011, 0.019);
    TripSet near_guess = plain, far_low = plain, far_high = plain;
    near_guess.name = "near";
    near_guess.guess.assign(4, 4.0e-3);
    near_guess.spread = 1.5e-3;
    far_low.name = "far_low";  // trip 3.3 mV above the band
    far_low.guess.assign(4, -0.5e-3);
    far_low.spread = 1.5e-3;
    far_high.name = "far_high";  // trip 5.7 mV below the band
    far_high.guess.assign(4, 10e-3);
    far_high.spread = 1.5e-3;
    TripSet outer = one_set("outer", 0.55, 0.45, 0.05, 0.12);
    outer.steps = 8;
    outer.guess.assign(4, 80e-3);  // 80 mV above the trip of plain: 84.321 - 4.321
    outer.spread = 2e-3;
    outer.guess_after = "plain";
    std::vector<TripSet> searches = {plain, near_guess, far_low, far_high, outer};
    std::string log = ideal_slicer_log(runs + "/search", searches, offset);
    // Only slicer 3 ran, so its trip lines are read here rather than by read_trips. The echo
    // keeps six digits, far below a step of 0.23 mV.
    auto trip_of = [&](const std::string& set) {
        std::string line = "trip " + set + " 3 ";
        size_t at = log.find(line);
        return at == std::string::npos ? NAN : std::stod(log.substr(at + line.size()));
    };
    double expected = full_bisection(-0.011, 0.019, 7, offset);
    check("search: no guess gives the bisection's trip", near(trip_of("plain"), expected, 1e-8));
    check("search: the bisection's trip lies within a final step", near(expected, offset, 0.03 / 128));
    check("search: a right guess gives the same trip", near(trip_of("near"), expected, 1e-8));
    check("search: a guess too low gives the same trip", near(trip_of("far_low"), expected, 1e-8));
    check("search: a guess too high gives the same trip", near(trip_of("far_high"), expected, 1e-8));
    check("search: a guess after an earlier set's trip",
          near(trip_of("outer"), full_bisection(0.05, 0.12, 8, 0.8 * 0.1 + offset), 1e-8));
    auto probes_of = [&](const std::string& set) {
        std::string line = "probes " + set + " 3 ";
        size_t at = log.find(line);
        return at == std::string::npos ? -1 : std::stoi(log.substr(at + line.size()));
    };
    check("search: no guess simulates every step", probes_of("plain") == 7);
    // band 2.5 to 5.5 mV: the first midpoint 4 mV is probed, 11.5, 7.75 and 5.875 are taken
    // without a transient, and the last three steps are probed, so no bound needs a check
    check("search: a right guess saves transients", probes_of("near") == 4);
    check("search: a missed guess is named", log.find("guess_missed far_low 3") != std::string::npos &&
                                                   log.find("guess_missed far_high 3") != std::string::npos &&
                                                   log.find("guess_missed near 3") == std::string::npos);
    check("search: a missed guess costs its check and a whole search", probes_of("far_low") > 7 && probes_of("far_high") > 7);
    check("search: the outer set's guess holds", probes_of("outer") > 0 && probes_of("outer") < 8 &&
                                                    log.find("guess_missed outer") == std::string::npos);
    check("search: probes add up", probe_count(log) == probes_of("plain") + probes_of("near") + probes_of("far_low") +
                                                           probes_of("far_high") + probes_of("outer"));
    check("search: a garbled probes line fails", throws([] { probe_count("probes near 3 x\n"); }));
    check("search: slicer beyond the sets fails", throws([&] { slicer_search_control({plain}, 4, 0.5, 7); }, "no slicer"));
    auto unbanded = near_guess;
    unbanded.spread = 0;
    check("search: a guess without a band fails", throws([&] { slicer_search_control({unbanded}, 3, 0.5, 7); }));
    check("search: a guess after a later set fails",
          throws([&] { slicer_search_control({outer, plain}, 3, 0.5, 7); }, "not an earlier set"));

    // Slicer 0 searched in full seeds the others. Its trips: 10 mV in the middle set and
    // 150 mV in the outer one, so the outer guess is a rise of +140 mV.
    TripSet middle = one_set("middle", 0.5, 0.5, -0.12, 0.12);
    middle.vthp = {0.51, 0.52, 0.53, 0.54};
    TripSet rising = one_set("rising", 0.575, 0.425, -0.015, 0.315);
    rising.spread = 0.02;
    rising.guess_after = "middle";
    TripSet given = one_set("given", 0.425, 0.575, -0.315, 0.015);
    given.guess.assign(4, -0.13);
    given.spread = 0.02;
    given.guess_after = "middle";
    TripSet absolute = one_set("absolute", 0.5, 0.5, -0.12, 0.12);
    absolute.spread = 0.01;
    std::vector<TripSet> unseeded = {middle, rising, given, absolute};
    auto first = first_slicer_sets(unseeded);
    check("seed: slicer 0's lists alone", first[0].vthp.size() == 1 && near(first[0].vthp[0], 0.51, 1e-12) &&
                                              first[1].low.size() == 1 && near(first[1].high[0], 0.315, 1e-12));
    check("seed: slicer 0 searches in full", first[1].spread == 0 && first[1].guess_after.empty() &&
                                                 first[2].guess.empty() && first[2].spread == 0);
    std::map<std::string, std::vector<double>> first_trips = {
        {"middle", {0.010}}, {"rising", {0.150}}, {"given", {-0.118}}, {"absolute", {0.007}}};
    auto seeded = seeded_sets(unseeded, first_trips);
    check("seed: the outer guess is slicer 0's rise, for every slicer",
          seeded[1].guess.size() == 4 && near(seeded[1].guess[0], 0.140, 1e-12) && near(seeded[1].guess[3], 0.140, 1e-12));
    check("seed: a band with no base set takes slicer 0's trip", seeded[3].guess.size() == 4 &&
                                                                    near(seeded[3].guess[2], 0.007, 1e-12));
    check("seed: given guesses stay", near(seeded[2].guess[1], -0.13, 1e-12));
    check("seed: a set with no band stays unguessed", seeded[0].guess.empty());
    auto short_first = first_trips;
    short_first.erase("middle");
    check("seed: a missing base trip fails", throws([&] { seeded_sets(unseeded, short_first); }, "middle"));
    auto garbled_first = first_trips;
    garbled_first["rising"] = {NAN};
    check("seed: a trip that is not a number fails", throws([&] { seeded_sets(unseeded, garbled_first); }, "rising"));
    check("seed: a set with no slicer fails", throws([&] {
              auto empty = unseeded;
              empty[0].vthp.clear();
              first_slicer_sets(empty);
          }));

    // On the ideal slicer, whose slicer 0 stands 1.5 mV below it: the seeded outer search
    // must end where the full one does, with fewer transients.
    TripSet seeded_plain = one_set("plain", 0.5, 0.5, -0.011, 0.019);
    TripSet seeded_outer = one_set("outer", 0.55, 0.45, 0.05, 0.12);
    seeded_outer.steps = 8;
    seeded_outer.spread = 2e-3;
    seeded_outer.guess_after = "plain";
    auto chain = seeded_sets({seeded_plain, seeded_outer},
                             {{"plain", {offset - 1.5e-3}}, {"outer", {0.8 * 0.1 + offset - 1.5e-3}}});
    std::string chain_log = ideal_slicer_log(runs + "/seeded", chain, offset);
    std::string chain_line = "trip outer 3 ";
    size_t chain_at = chain_log.find(chain_line);
    double chain_trip = chain_at == std::string::npos ? NAN : std::stod(chain_log.substr(chain_at + chain_line.size()));
    check("seed: the seeded search gives the full search's trip",
          near(chain_trip, full_bisection(0.05, 0.12, 8, 0.8 * 0.1 + offset), 1e-8));
    std::string outer_probes = "probes outer 3 ";
    size_t probes_at = chain_log.find(outer_probes);
    int outer_count = probes_at == std::string::npos ? -1 : std::stoi(chain_log.substr(probes_at + outer_probes.size()));
    check("seed: the seeded search saves transients",
          outer_count > 0 && outer_count < 8 && chain_log.find("guess_missed") == std::string::npos);

    // front-end offsets, cal_short asserted and released
    FrontEnd front = read_front_end(read_text(cases + "frontend.log"));
    check("front end: offset with cal_short", near(front.offset_cal, 4.2e-3, 1e-12));
    check("front end: offset in operation", near(front.offset_run, -1.7e-3, 1e-12));
    check("front end: common mode in operation", near(front.output_cm, 0.513, 1e-12));
    check("front end: missing run fails", throws([&] { read_front_end(read_text(cases + "frontend_missing.log")); }));
    check("front end: garbled run fails", throws([&] { read_front_end(read_text(cases + "frontend_garbled.log")); }));

    // the logic's codes
    LogicCodes codes = read_logic_codes(read_text(cases + "model_track.txt"), read_text(cases + "codes.txt"));
    check("codes: zero code of lo, phase 0", codes.zero[0] == 117);
    check("codes: zero code of err, phase 1", codes.zero[7] == 122);
    check("codes: final code of err, phase 0", codes.final[3] == 254);
    check("codes: final code of lo, phase 1", codes.final[4] == 49);
    check("codes: instant", near(codes.tau, 81e-12, 1e-18));
    check("codes: boost setting", codes.boost == 2);
    check("codes: missing boost setting fails", throws([&] {
              read_logic_codes(read_text(cases + "model_no_boost.txt"), read_text(cases + "codes.txt"));
          }, "boost"));
    check("codes: the benches' product boost is the logic's reset value", [] {
        std::string registers = read_text("rtl/rx_registers.sv");
        size_t at = registers.find("BOOST_PRODUCT");
        size_t value = registers.find("2'b", at);
        if (at == std::string::npos || value == std::string::npos) return false;
        return std::stoi(registers.substr(value + 3, 2), nullptr, 2) == product_boost;
    }());
    for (const char* deck : {"bench/ctle.sp", "bench/pulse.sp", "bench/supply_noise.sp"}) {
        // boost1 and boost0 sources at {vdd} or 0 volts
        std::istringstream lines(read_text(deck));
        std::string line;
        int setting = 0, found = 0;
        while (std::getline(lines, line)) {
            std::istringstream fields(line);
            std::string name, plus, minus, value;
            if (!(fields >> name >> plus >> minus >> value)) continue;
            int bit = name == "Vboost1" ? 1 : name == "Vboost0" ? 0 : -1;
            if (bit < 0) continue;
            ++found;
            if (value == "{vdd}") setting |= 1 << bit;
            else if (value != "0") found = -10;
        }
        check(std::string("codes: ") + deck + " drives the product boost", found == 2 && setting == product_boost);
    }
    check("codes: boost setting out of range fails", throws([&] {
              read_logic_codes(read_text(cases + "model_bad_boost.txt"), read_text(cases + "codes.txt"));
          }, "boost"));
    check("codes: CAL_FAIL is named", throws([&] {
              read_logic_codes(read_text(cases + "model_cal_fail.txt"), read_text(cases + "codes.txt"));
          }, "CAL_FAIL"));
    check("codes: missing zero code fails", throws([&] {
              read_logic_codes(read_text(cases + "model_no_zero.txt"), read_text(cases + "codes.txt"));
          }));
    check("codes: seven codes fail", throws([&] {
              read_logic_codes(read_text(cases + "model_track.txt"), read_text(cases + "codes_short.txt"));
          }));
    check("codes: garbled code fails", throws([&] {
              read_logic_codes(read_text(cases + "model_track.txt"), read_text(cases + "codes_garbled.txt"));
          }));

    // referral windows hold gains of 0.7 to 1.3 on both sides
    auto below = referral_window(-0.3), above = referral_window(0.3);
    check("window: below 0 V", near(below[0], -0.51, 1e-12) && near(below[1], -0.09, 1e-12));
    check("window: above 0 V", near(above[0], 0.09, 1e-12) && near(above[1], 0.51, 1e-12));
    check("window: zero", near(referral_window(0)[0], -0.12, 1e-12) && near(referral_window(0)[1], 0.12, 1e-12));

    // nominal zero code, 2.7 mV a code with 0 V between codes 127 and 128, nearer 128
    std::vector<double> table;
    for (int code = 0; code < 256; ++code) table.push_back((code - 127.6) * 2.7e-3);
    check("zero code: nearest 0 V", nearest_zero_code(table) == 128);
    for (double& v : table) v = -v;
    check("zero code: falling table", nearest_zero_code(table) == 128);
    table.pop_back();
    check("zero code: short table fails", throws([&] { nearest_zero_code(table); }));

    // targets at L = 180 mV
    check("target: lo", near(operating_target(0, 0.18), -0.12, 1e-12));
    check("target: mid", near(operating_target(5, 0.18), 0, 1e-12));
    check("target: hi", near(operating_target(2, 0.18), 0.12, 1e-12));
    check("target: err of phase 1", near(operating_target(7, 0.18), 0.18, 1e-12));

    // worst over draws, in both orders, sign kept
    DrawErrors small = draw({0.010, -0.020}, {0.001, -0.002}, {0.003, 0.001}, {0.34, 0.33});
    DrawErrors large = draw({-0.040, 0.020}, {0.004, -0.009}, {-0.006, 0.002}, {0.31, 0.35});
    for (int order = 0; order < 2; ++order) {
        std::vector<DrawErrors> draws = order ? std::vector<DrawErrors>{large, small} : std::vector<DrawErrors>{small, large};
        std::string tag = order ? " (large first)" : " (small first)";
        TrimFigures f = trim_figures(draws, 0.18);
        check("figures: residual" + tag, near(f.residual, -0.009, 1e-12));
        check("figures: pretrim" + tag, near(f.pretrim, -0.040, 1e-12));
        check("figures: operating" + tag, near(f.operating, -0.006, 1e-12));
        check("figures: reach" + tag, near(f.reach, 0.31, 1e-12));
        // sigma = sqrt((1 + 4 + 16 + 4) / 4) mV = 25 mV
        check("figures: offset sigma" + tag, near(f.offset_sigma, 0.025, 1e-12));
        // 0.95 x 310 - (180 + 4 x 25) = 14.5 mV
        check("figures: headroom" + tag, near(f.headroom, 0.0145, 1e-12));
        check("figures: each draw's worst" + tag,
              near(f.draw_residual[order ? 0 : 1], -0.009, 1e-12) && near(f.draw_residual[order ? 1 : 0], -0.002, 1e-12));
    }
    check("figures: no draw fails", throws([] { trim_figures({}, 0.18); }));
    check("figures: NaN fails", throws([&] { trim_figures({draw({NAN, 0}, {0, 0}, {0, 0}, {0.3, 0.3})}, 0.18); }));
    check("figures: short list fails", throws([&] { trim_figures({draw({0}, {0, 0}, {0, 0}, {0.3, 0.3})}, 0.18); }));
    check("figures: no level fails", throws([&] { trim_figures({small}, 0); }));

    // CPU by step: every folder of the bench, unequal seconds so a swapped step shows
    std::string root = "/run/tt";
    std::vector<SimulationCost> costs = {
        {root + "/trim_nominal", "referral0.sp", 1},      {root + "/trim_nominal/bank_dac0", "bank.sp", 2},
        {root + "/pulse", "pulse.sp", 4},                {root + "/front_end", "front_end.sp", 8},
        {root + "/trim_terms/clock", "clock.sp", 16},    {root + "/trim_kick/hi_dac", "kick.sp", 32},
        {root + "/trim_draw1", "frontend.sp", 64},       {root + "/trim_draw1", "reference.sp", 128},
        {root + "/trim_draw1/bank_dac3", "holds.sp", 256}, {root + "/trim_draw1", "referral5.sp", 512},
        {root + "/trim_draw1", "trips0.sp", 1000},        {root + "/trim_draw2/bank_dac0", "bank.sp", 2048},
        {root + "/trim_draw2", "trips7.sp", 4096}, {root + "/trim_draw1", "trips7.sp", 24}};
    auto steps = cpu_by_step(costs, root);
    check("cpu: nominal slice", near(steps["nominal"], 3, 1e-12));
    check("cpu: pulse and curve apart", near(steps["pulse"], 4, 1e-12) && near(steps["curve"], 8, 1e-12));
    check("cpu: terms and kick", near(steps["terms"], 16, 1e-12) && near(steps["kick"], 32, 1e-12));
    check("cpu: a draw's front end", near(steps["front_end"], 64, 1e-12) && near(steps["front_end_draw1"], 64, 1e-12));
    check("cpu: bank over the draws", near(steps["bank"], 128 + 256 + 2048, 1e-12));
    check("cpu: bank of each draw", near(steps["bank_draw1"], 384, 1e-12) && near(steps["bank_draw2"], 2048, 1e-12));
    check("cpu: referral", near(steps["referral"], 512, 1e-12) && near(steps["referral_draw1"], 512, 1e-12));
    check("cpu: trips of each draw", near(steps["trips_draw1"], 1024, 1e-12) && near(steps["trips_draw2"], 4096, 1e-12));
    check("cpu: a step with no run reads zero", near(cpu_by_step({}, root)["trips"], 0, 0));
    check("cpu: a run outside the corner fails",
          throws([&] { cpu_by_step({{"/run/ttx/pulse", "pulse.sp", 1}}, root); }, "outside the corner"));
    check("cpu: an unknown folder fails", throws([&] { cpu_by_step({{root + "/dac_pole", "pole.sp", 1}}, root); }, "every trim step"));
    check("cpu: an unknown deck of a draw fails",
          throws([&] { cpu_by_step({{root + "/trim_draw1", "lane.sp", 1}}, root); }, "every trim step"));
    check("cpu: a draw without a number fails",
          throws([&] { cpu_by_step({{root + "/trim_drawx", "trips0.sp", 1}}, root); }, "every trim step"));
    check("cpu: a slicer deck without a number fails",
          throws([&] { cpu_by_step({{root + "/trim_draw1", "trips.sp", 1}}, root); }, "every trim step"));
    check("cpu: a slicer deck with letters fails",
          throws([&] { cpu_by_step({{root + "/trim_draw1", "tripsx1.sp", 1}}, root); }, "every trim step"));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
