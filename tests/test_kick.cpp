// Known-answer tests of the kickback search and of its shifts in the trim figures
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "bench/kick.hpp"
#include "bench/spice.hpp"
#include "bench/trim.hpp"
#include "check.hpp"

using namespace collevel;

static KickCase hi_case(int clocks) {
    KickCase kick;
    kick.name = "hi";
    kick.code = 171;
    kick.slots = "p0";
    kick.clocks = clocks;
    kick.prior = 0.12;
    kick.overdrive = 0.06;
    kick.first_step = 1.5e-3;
    kick.step_ratio = 0.6;
    return kick;
}

static DrawErrors draw(std::vector<double> residual, std::vector<double> operating) {
    DrawErrors errors;
    errors.pretrim.assign(residual.size(), 0.01);
    errors.residual = residual;
    errors.operating = operating;
    errors.reach.assign(residual.size(), 0.33);
    return errors;
}

static KickRun run(const std::string& name, double dac, double ideal) {
    KickRun result;
    result.kick.name = name;
    result.dac.threshold = dac;
    result.ideal.threshold = ideal;
    result.dac.uncertainty = 0.00003;
    result.ideal.uncertainty = 0.00002;
    return result;
}

int main(int argc, char** argv) {
    std::string cases = (argc > 1 ? argv[1] : std::string("tests/cases")) + "/kick/";

    // densities once the probes alternate
    check("density: hi", near(slot_density("p0"), 0.25, 1e-12));
    check("density: lo", near(slot_density("p1"), 0.75, 1e-12));
    check("density: calibration", near(slot_density("p10"), 0.5, 1e-12));
    check("density: err", near(slot_density("p000"), 0.125, 1e-12));
    check("density: unknown slot fails", throws([] { slot_density("p0x"); }));
    check("density: no probe fails", throws([] { slot_density("010"); }));

    // probes and their steps: 1.5 mV until 1 ns, then 0.6 times the step before
    KickCase err = hi_case(10);
    err.slots = "p000";
    check("probes: every fourth clock", probe_clocks(err) == std::vector<int>({0, 4, 8}));
    auto steps = probe_steps(hi_case(24));
    check("steps: twelve probes", steps.size() == 12);
    check("steps: held before 1 ns", near(steps[0], 1.5e-3, 1e-15) && near(steps[3], 1.5e-3, 1e-15));
    check("steps: clock 8 is the first after 1 ns", near(steps[4], 0.9e-3, 1e-15));
    check("steps: last", near(steps.back(), 1.5e-3 * std::pow(0.6, 8), 1e-15));
    KickCase unscheduled = hi_case(24);
    unscheduled.step_ratio = 1;
    check("steps: a ratio of 1 fails", throws([&] { probe_steps(unscheduled); }));

    // the step source: probe 1's window after clock 2, with 18 ps of area
    auto points = step_points(hi_case(4));
    check("step source: two windows", points.size() == 9);
    check("step source: opens after clock 2", near(points[5].first, 25e-12 + 2 * 125e-12 + 87e-12, 1e-18) &&
                                                 near(points[5].second, 0, 1e-15));
    check("step source: holds the step", near(points[6].second, 1.5e-3, 1e-15) && near(points[7].second, 1.5e-3, 1e-15));
    check("step source: area", near(points[7].first - points[6].first + 2e-12, 18e-12, 1e-18));

    auto stimulus = kick_stimulus(hi_case(4), 0.5, 0.7, 170);
    check("stimulus: bench clock", stimulus.find("PULSE(0 0.7 2.5e-11 1.5e-11 1.5e-11 4.75e-11 1.25e-10)") !=
                                       std::string::npos);
    check("stimulus: search gain", stimulus.find("I = -0.0555556 * v(step) * v(decision)") != std::string::npos);
    check("stimulus: prior", stimulus.find("V = 0.12 + v(search)") != std::string::npos);
    check("stimulus: source resistance", stimulus.find("Rin insrc vin 170") != std::string::npos);

    // a search of eight clocks: probes at clocks 0, 2, 4 and 6 see 120.0, 119.7, 119.88 and
    // 119.772 mV and decide 1, 0, 1, 0, so the threshold lies between 119.772 and 119.88 mV
    KickCase eight = hi_case(8);
    SearchResult found = read_search(read_wrdata(cases + "search_p0.txt"), eight, 0.7);
    check("search: middle of the last bracket", near(found.threshold, 0.119826, 1e-9));
    check("search: half the bracket", near(found.uncertainty, 0.000054, 1e-9));
    check("search: density of the second half", near(found.density, 0.25, 1e-12));
    check("search: decisions", found.decisions == std::vector<int>({1, 0, 0, 0, 1, 0, 0, 0}));
    check("search: pins at the operating point", near(found.vthp, 0.5575, 1e-12) && near(found.vthn, 0.436, 1e-12));

    Table swapped = read_wrdata(cases + "search_p0.txt");
    std::swap(swapped.names[1], swapped.names[2]);
    check("search: q and qb swapped fails", throws([&] { read_search(swapped, eight, 0.7); }, "faster"));
    check("search: missing level fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_no_level.txt"), eight, 0.7); }, "v(level)"));
    check("search: short record fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_short.txt"), eight, 0.7); }, "ends before"));
    check("search: garbled record fails", throws([&] { read_wrdata(cases + "search_p0_garbled.txt"); }));
    check("search: late start fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_late.txt"), eight, 0.7); }, "operating point"));
    check("search: unresolved decision fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_unresolved.txt"), eight, 0.7); }, "clock 4"));
    check("search: every probe 0 fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_beyond.txt"), eight, 0.7); }, "beyond"));
    check("search: a last 0 above the last 1 fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_moved.txt"), eight, 0.7); }, "faster"));
    check("search: a bracket of 0.6 mV fails",
          throws([&] { read_search(read_wrdata(cases + "search_p0_wide.txt"), eight, 0.7); }, "bracket"));
    check("search: missing file fails", throws([&] { read_wrdata(cases + "search_missing.txt"); }));

    // the shift is the DAC's threshold less the ideal sources'
    check("shift: sign", near(run("hi", 0.1225, 0.1202).shift(), 0.0023, 1e-12));
    check("shift: negative", near(run("lo", -0.1225, -0.1202).shift(), -0.0023, 1e-12));
    check("shift: uncertainty adds", near(run("hi", 0.1225, 0.1202).uncertainty(), 0.00005, 1e-15));

    // cases from a table of 2.7 mV a code through 0 V at code 127.6, L = 180 mV
    std::vector<double> table;
    for (int code = 0; code < 256; ++code) table.push_back((code - 127.6) * 2.7e-3);
    auto chosen = kick_cases(table, 128, 0.18);
    check("cases: three", chosen.size() == 3);
    check("cases: calibration at the zero code", chosen[0].name == "cal" && chosen[0].code == 128 &&
                                                      chosen[0].slots == "10p" && near(chosen[0].overdrive, 0.01, 1e-12));
    check("cases: hi at +2L/3", chosen[1].name == "hi" && chosen[1].code == 172 && chosen[1].slots == "0p");
    check("cases: err at +L", chosen[2].name == "err" && chosen[2].code == 194 && chosen[2].slots == "000p");
    check("cases: prior from the table", near(chosen[1].prior, (172 - 127.6) * 2.7e-3, 1e-12));
    check("cases: overdrive L/3", near(chosen[2].overdrive, 0.06, 1e-12));
    check("cases: every schedule is valid", !throws([&] {
              for (const auto& kick : chosen) probe_steps(kick);
          }));
    auto short_table = table;
    short_table.pop_back();
    check("cases: short table fails", throws([&] { kick_cases(short_table, 128, 0.18); }));
    auto bad_table = table;
    bad_table[40] = NAN;
    check("cases: NaN fails", throws([&] { kick_cases(bad_table, 128, 0.18); }));
    check("cases: no level fails", throws([&] { kick_cases(table, 128, 0); }));

    // lines of a held code: 171 has rows 1 to 5 and columns 0 and 1 high, b1 and b0 high
    auto ties = held_line_ties(171);
    check("ties: high lines go to row5, the first high line",
          ties.at("col0") == "row5" && ties.at("col1") == "row5" && ties.at("b0") == "row5" && ties.at("row1") == "row5");
    check("ties: low lines go to row7, the first low line",
          ties.at("col2") == "row7" && ties.at("col6") == "row7" && ties.at("col0b") == "row7" && ties.at("row5b") == "row7");
    check("ties: the first line of each level stays", !ties.count("row7") && !ties.count("row5") && ties.size() == 28);
    auto low = held_line_ties(0);
    check("ties: code 0 has one column level", low.at("col0") == low.at("col6") && low.at("col0b") == low.at("col6b") &&
                                                   low.at("col0") != low.at("col0b"));
    check("ties: a code beyond 255 fails", throws([] { held_line_ties(256); }));

    // shifts by role: slicer 4p + 0 lo (hi mirrored), 1 mid (calibration's), 2 hi, 3 err
    KickShifts shifts = kick_shifts({run("err", 0.004, 0), run("cal", 0.001, 0), run("hi", 0.0032, 0.0002)});
    check("roles: lo mirrors hi", near(role_shift(shifts, 4), -0.003, 1e-12));
    check("roles: mid takes calibration's", near(role_shift(shifts, 1), 0.001, 1e-12));
    check("roles: hi", near(role_shift(shifts, 6), 0.003, 1e-12));
    check("roles: err", near(role_shift(shifts, 3), 0.004, 1e-12));
    check("roles: a missing role fails", throws([&] { kick_shifts({run("cal", 0, 0), run("hi", 0, 0)}); }));
    check("roles: an unknown run fails",
          throws([&] { kick_shifts({run("cal", 0, 0), run("hi", 0, 0), run("err", 0, 0), run("mid", 0, 0)}); }));
    check("roles: a repeated run fails",
          throws([&] { kick_shifts({run("cal", 0, 0), run("hi", 0, 0), run("err", 0, 0), run("hi", 0, 0)}); }));
    check("roles: NaN fails", throws([&] { kick_shifts({run("cal", NAN, 0), run("hi", 0, 0), run("err", 0, 0)}); }));

    DrawErrors errors = draw({0.001, 0.002, 0.003, 0.004, 0.005}, {0.010, 0.020, 0.030, 0.040, 0.050});
    add_kick_shifts(errors, shifts);
    check("added: residual gains calibration's shift", near(errors.residual[0], 0.002, 1e-12) &&
                                                           near(errors.residual[4], 0.006, 1e-12));
    check("added: operating errors gain their roles' shifts",
          near(errors.operating[0], 0.007, 1e-12) && near(errors.operating[1], 0.021, 1e-12) &&
              near(errors.operating[2], 0.033, 1e-12) && near(errors.operating[3], 0.044, 1e-12) &&
              near(errors.operating[4], 0.047, 1e-12));
    DrawErrors uneven = draw({0.001, 0.002}, {0.01});
    check("added: unequal lists fail", throws([&] { add_kick_shifts(uneven, shifts); }));

    // The shift decides the worst residual: -4 mV of draw A before it, 5.5 mV of draw B after
    KickShifts plus;
    plus.cal = 0.002;
    DrawErrors a = draw({-0.004, 0.003}, {0.001, 0.001}), b = draw({0.0035, -0.001}, {0.001, 0.001});
    for (int order = 0; order < 2; ++order) {
        std::string tag = order ? " (B first)" : " (A first)";
        std::vector<DrawErrors> draws = order ? std::vector<DrawErrors>{b, a} : std::vector<DrawErrors>{a, b};
        check("worst: ideal sources" + tag, near(trim_figures(draws, 0.18).residual, -0.004, 1e-12));
        for (auto& d : draws) add_kick_shifts(d, plus);
        check("worst: with the shift" + tag, near(trim_figures(draws, 0.18).residual, 0.0055, 1e-12));
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
