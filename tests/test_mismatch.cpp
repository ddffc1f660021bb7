// Tests of the netlist flattener and its mismatch draws
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "bench/mismatch.hpp"
#include "bench/spice.hpp"

using namespace collevel;

static int failures = 0;

static void check(bool condition, const std::string& what) {
    std::cout << (condition ? "pass  " : "FAIL  ") << what << "\n";
    if (!condition) ++failures;
}

static bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

static std::string line_of(const std::string& text, const std::string& start) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(start, 0) == 0) return line;
    return "";
}

static double delvtrand_of(const std::string& line) {
    size_t at = line.find("delvtrand=");
    if (at == std::string::npos) return NAN;
    return std::stod(line.substr(at + 10));
}

template <typename Action>
static bool throws(Action action) {
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_mismatch CASES_DIR RUN_DIR\n";
        return 2;
    }
    const std::string cases = std::filesystem::absolute(argv[1]).string() + "/mismatch/";
    const std::string run = argv[2];

    SubcircuitLibrary library;
    library.add_file(cases + "cells.sp");
    const std::string deck = read_text(cases + "deck.sp");

    // nodes, names and nesting
    Draw nominal;
    std::string flat = flatten_deck(library, deck, nominal);
    check(line_of(flat, "N.xtop.xp.n1 ") == "N.xtop.xp.n1 xtop.mid a xtop.xp.tail 0 nmos_lvt l=20n nfin=2",
          "transistor nodes through two levels");
    check(line_of(flat, "R.xtop.xp.r1 ") == "R.xtop.xp.r1 xtop.xp.tail 0 {1k*rscale}", "resistor keeps its scaled value");
    check(line_of(flat, "C.xtop.xl.c1 ") == "C.xtop.xl.c1 xtop.mid out {1f*cscale}", "nested definition expands");
    check(line_of(flat, "R.xtop.rload ") == "R.xtop.rload vdd out 2k", "continuation line joined");
    check(contains(flat, "Vdd vdd 0 0.7"), "other lines pass through");
    check(!contains(flat, "delvtrand"), "seed 0 draws nothing");

    // draws
    Draw first;
    first.seed = 1;
    std::string drawn = flatten_deck(library, deck, first);
    double n1 = delvtrand_of(line_of(drawn, "N.xtop.xp.n1 "));
    double n2 = delvtrand_of(line_of(drawn, "N.xtop.xp.n2 "));
    check(std::fabs(n1 / (0.012 * draw_normal(1, "xtop.xp.n1")) - 1) < 1e-5, "delvtrand is sigma times the path's deviate");
    check(n1 != n2, "two devices draw apart");
    check(drawn == flatten_deck(library, deck, first), "a draw repeats");
    Draw second = first;
    second.seed = 2;
    check(delvtrand_of(line_of(flatten_deck(library, deck, second), "N.xtop.xp.n1 ")) != n1, "seeds draw apart");
    Draw wide = first;
    wide.sigma_v = 0.024;
    check(std::fabs(delvtrand_of(line_of(flatten_deck(library, deck, wide), "N.xtop.xp.n1 ")) - 2 * n1) < 1e-6 * std::fabs(n1),
          "delvtrand scales with sigma");

    // a block alone draws as it does in place
    Draw aliased = first;
    aliased.alias["xalone"] = "xtop.xp";
    std::string alone = flatten_deck(library, deck, aliased);
    check(std::fabs(delvtrand_of(line_of(alone, "N.xalone.n1 ")) - n1) < 1e-8, "alias gives the same device the same draw");
    check(std::fabs(delvtrand_of(line_of(drawn, "N.xalone.n1 ")) - n1) > 1e-6, "without the alias it draws apart");

    // the deviate's statistics: 20,000 paths
    double sum = 0, squares = 0;
    const int count = 20000;
    for (int i = 0; i < count; ++i) {
        double z = draw_normal(7, "x.n" + std::to_string(i));
        sum += z;
        squares += z * z;
    }
    double mean = sum / count, sigma = std::sqrt(squares / count - mean * mean);
    std::printf("      deviate mean %.4f, sigma %.4f over %d paths\n", mean, sigma, count);
    check(std::fabs(mean) < 0.03, "deviate mean near 0");
    check(std::fabs(sigma - 1) < 0.03, "deviate sigma near 1");

    // an instance standing for K equal instances
    std::string three = flatten_deck(library, "XTOP a b out vdd 0 block m=3\n", nominal);
    check(line_of(three, "N.xtop.xp.n1 ") == "N.xtop.xp.n1 xtop.mid a xtop.xp.tail 0 nmos_lvt l=20n nfin=2 m=3",
          "a merged instance's transistors take m");
    check(line_of(three, "R.xtop.xp.r1 ") == "R.xtop.xp.r1 xtop.xp.tail 0 {1k*rscale} m=3" &&
              line_of(three, "R.xtop.rload ") == "R.xtop.rload vdd out 2k m=3",
          "its resistors take m, which ngspice divides them by");
    check(line_of(three, "C.xtop.xl.c1 ") == "C.xtop.xl.c1 xtop.mid out {1f*cscale} m=3", "its capacitors take m");
    check(flatten_deck(library, "XTOP a b out vdd 0 block m=1\n", nominal) ==
              flatten_deck(library, "XTOP a b out vdd 0 block\n", nominal),
          "m=1 changes nothing");
    SubcircuitLibrary fingers;
    fingers.add_file(cases + "fingers.sp");
    check(throws([&] { flatten_deck(library, "XTOP a b out vdd 0 block m=2\n", first); }) &&
              throws([&] { flatten_deck(fingers, "XF in out vdd 0 fingers m=2\n", first); }),
          "a merged instance on a draw fails");
    for (const char* bad : {"m=0", "m=-2", "m=2.5", "m=x", "m=two", "m=", "w=2"})
        check(throws([&] { flatten_deck(library, std::string("XTOP a b out vdd 0 block ") + bad + "\n", nominal); }) &&
                  throws([&] { flatten_deck(fingers, std::string("XF in out vdd 0 fingers ") + bad + "\n", nominal); }),
              std::string("instance field ") + bad + " fails");

    // instances merged on tied ports, inside a cell of their own
    SubcircuitLibrary merging = library;
    merging.add_file(cases + "merge.sp");
    merging.add_merged("row", "row_tied", {{"s1", "s0"}});
    merging.add_merged("row", "row_one", {{"s1", "s0"}, {"s2", "s0"}});
    std::string tied = flatten_deck(merging, "XR sa sb sc in out vdd 0 row_tied\n", nominal);
    check(line_of(tied, "N.xr.xp0.n1 ") == "N.xr.xp0.n1 out sa xr.xp0.tail 0 nmos_lvt l=20n nfin=2 m=2" &&
              line_of(tied, "N.xr.xp1.").empty() && line_of(tied, "N.xr.xp2.n1 ") == "N.xr.xp2.n1 out sc xr.xp2.tail 0 nmos_lvt l=20n nfin=2",
          "two tied instances become one of m=2, the untied one stays");
    check(line_of(tied, "R.xr.rrow ") == "R.xr.rrow out vdd {10k*rscale}", "the cell's own elements stay");
    std::string one = flatten_deck(merging, "XR sa sb sc in out vdd 0 row_one\n", nominal);
    check(contains(one, "N.xr.xp0.n2 vdd in xr.xp0.tail 0 nmos_lvt l=20n nfin=2 m=3") && line_of(one, "N.xr.xp2.").empty(),
          "three tied instances become one of m=3");
    check(flatten_deck(merging, "XR sa sb sc in out vdd 0 row\n", nominal).find("m=") == std::string::npos,
          "the original cell is left as it was");
    check(throws([&] { SubcircuitLibrary l = merging; l.add_merged("nocell", "x", {}); }), "merging an unknown cell fails");
    check(throws([&] { SubcircuitLibrary l = merging; l.add_merged("row", "row_tied", {}); }), "a merged name in use fails");
    check(throws([&] { SubcircuitLibrary l = merging; l.add_merged("row", "row_bad", {{"s1", "tail"}}); }),
          "a tie to a net that is no port fails");

    // bad inputs fail
    check(throws([&] { SubcircuitLibrary l; l.add_file(cases + "unterminated.sp"); }), "unterminated .subckt fails");
    check(throws([&] { SubcircuitLibrary l; l.add_file(cases + "missing.sp"); }), "missing file fails");
    check(throws([&] {
              SubcircuitLibrary l;
              l.add_file(cases + "inductor.sp");
              flatten_deck(l, "X1 a b odd\n", first);
          }),
          "unknown element fails");
    check(throws([&] { flatten_deck(library, read_text(cases + "ports.sp"), first); }), "wrong port count fails");
    check(throws([&] { flatten_deck(library, read_text(cases + "unknown.sp"), first); }), "unknown subcircuit fails");

    // an instance multiplier reaches every element under it, nested ones too
    std::string tripled = flatten_deck(fingers, "* multiplier\nXF in out vdd 0 fingers m=3\n", nominal);
    check(line_of(tripled, "N.xf.n1 ") == "N.xf.n1 out in 0 0 nmos_lvt l=20n nfin=2 m=3", "multiplier on a transistor");
    check(line_of(tripled, "N.xf.np ") == "N.xf.np out in vdd vdd pmos_lvt l=20n nfin=2 m=6",
          "multiplier times the cell's own m");
    check(line_of(tripled, "R.xf.r1 ") == "R.xf.r1 out vdd {10k*rscale} m=3" &&
              line_of(tripled, "C.xf.c1 ") == "C.xf.c1 out 0 {1f*cscale} m=3",
          "multiplier on resistors and capacitors");
    std::string doubled = flatten_deck(library, "XTOP a b out vdd 0 block m=2\n", nominal);
    check(line_of(doubled, "N.xtop.xp.n1 ") == "N.xtop.xp.n1 xtop.mid a xtop.xp.tail 0 nmos_lvt l=20n nfin=2 m=2" &&
              line_of(doubled, "C.xtop.xl.c1 ") == "C.xtop.xl.c1 xtop.mid out {1f*cscale} m=2",
          "multiplier through two levels");

    // parallel fingers merge into one device
    std::string merged = merge_parallel_transistors(flatten_deck(fingers, "* merge\nXF in out vdd 0 fingers\n", nominal));
    check(line_of(merged, "N.xf.n1 ") == "N.xf.n1 out in 0 0 nmos_lvt l=20n nfin=2 m=4", "four fingers become m=4");
    check(line_of(merged, "N.xf.n2 ").empty() && line_of(merged, "N.xf.n4 ").empty(), "the merged fingers go");
    check(line_of(merged, "N.xf.n5 ") == "N.xf.n5 out in 0 0 nmos_lvt l=20n nfin=4", "another size stays apart");
    check(line_of(merged, "N.xf.np ") == "N.xf.np out in vdd vdd pmos_lvt l=20n nfin=2 m=2", "a lone device keeps its m");
    check(contains(merged, "R.xf.r1 out vdd {10k*rscale}\n") && merged.find("N.xf.n1 ") < merged.find("N.xf.n5 "),
          "other lines and the order stay");
    check(contains(merge_parallel_transistors(tripled), "N.xf.n1 out in 0 0 nmos_lvt l=20n nfin=2 m=12"),
          "multipliers add up");
    std::string drawn_fingers = merge_parallel_transistors(flatten_deck(fingers, "* draw\nXF in out vdd 0 fingers\n", first));
    check(!line_of(drawn_fingers, "N.xf.n4 ").empty() && !contains(drawn_fingers, "m=4"), "drawn devices stay apart");
    std::string with_control = "Nmos title line\nN1 a b c d nch\n.control\nnoise v(a) vin dec 10 1 1e9\nN1 a b c d nch\n.endc\n"
                          "N2 a b c d nch\n";
    check(merge_parallel_transistors(with_control) ==
              "Nmos title line\nN1 a b c d nch m=2\n.control\nnoise v(a) vin dec 10 1 1e9\nN1 a b c d nch\n.endc\n",
          "the title and the control block stay");
    check(throws([] { merge_parallel_transistors("* t\nN1 a b c d\n+ nch\n"); }), "a continued transistor fails");
    check(throws([] { merge_parallel_transistors("* t\nN1 a b c d nch m=x\n"); }), "a garbled multiplier fails");
    check(throws([] { merge_parallel_transistors("* t\nN1 a b c\n"); }), "a short transistor line fails");

    // ngspice takes the flat netlist and the draw moves the device
    const char* root = std::getenv("PDK_ROOT");
    std::string pdk = root ? root : "/opt/pdk";
    std::string header = "* flattener check\n.include " + pdk + "/asap7/models/ngspice/7nm_TT.pm\n"
                         ".param rscale=1 cscale=1\nVa a 0 0.45\nVb b 0 0.45\nVdd vdd 0 0.7\n";
    std::string control = ".control\nop\nprint v(xtop.xp.tail)\n.endc\n.end\n";
    write_text(run + "/.spiceinit", "set num_threads=1\nosdi " + pdk + "/asap7/models/osdi/bsimcmg.osdi\n");

    // ngspice's operating point of a deck, each named vector's printed value or NaN
    auto printed = [&](const std::string& name, const std::string& text, const std::vector<std::string>& vectors) {
        write_text(run + "/" + name + ".sp", text);
        std::string command = "cd '" + run + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
        std::vector<double> values(vectors.size(), NAN);
        if (std::system(command.c_str()) != 0) return values;
        std::istringstream log(read_text(run + "/" + name + ".log"));
        std::string line;
        while (std::getline(log, line))
            for (size_t i = 0; i < vectors.size(); ++i)
                if (line.find(vectors[i] + " =") != std::string::npos) values[i] = std::stod(line.substr(line.find('=') + 1));
        return values;
    };

    std::vector<double> tails;
    for (const std::string& body : {std::string("XTOP a b out vdd 0 block\n"), flatten_deck(library, "XTOP a b out vdd 0 block\n", nominal),
                                    flatten_deck(library, "XTOP a b out vdd 0 block\n", first)}) {
        std::string text = header;
        if (!contains(body, "flattened")) text += ".include " + cases + "cells.sp\n";
        tails.push_back(printed("flat", text + body + control, {"v(xtop.xp.tail)"})[0]);
    }
    std::printf("      tail node: %.6f hierarchical, %.6f flat, %.6f flat with draw 1\n", tails[0], tails[1], tails[2]);
    check(std::isfinite(tails[0]) && std::fabs(tails[0] - tails[1]) < 1e-6, "flat netlist solves as the hierarchy does");
    check(std::isfinite(tails[2]) && std::fabs(tails[2] - tails[1]) > 1e-5, "the draw moves the operating point");

    // The merged fingers draw the current of the hierarchy, and m=2 twice that.
    auto current = [&](const std::string& body) {
        std::string text = header + "Vin in 0 0.45\nVout out 0 0.35\n" + body + ".control\nop\nprint i(vout)\n.endc\n.end\n";
        return printed("fingers", text, {"i(vout)"})[0];
    };
    double hierarchy = current(".include " + cases + "fingers.sp\nXF in out vdd 0 fingers\n");
    double single = current(merge_parallel_transistors(flatten_deck(fingers, "* f\nXF in out vdd 0 fingers\n", nominal)));
    double twice = current(merge_parallel_transistors(flatten_deck(fingers, "* f\nXF in out vdd 0 fingers m=2\n", nominal)));
    std::printf("      output current: %.6e hierarchical, %.6e merged, %.6e merged at m=2\n", hierarchy, single, twice);
    check(std::isfinite(hierarchy) && std::fabs(hierarchy) > 1e-6 && std::fabs(single - hierarchy) < 1e-6 * std::fabs(hierarchy),
          "merged fingers draw the hierarchy's current");
    // Newton's tolerance on the devices' inner nodes leaves a few ppm.
    check(std::isfinite(twice) && std::fabs(twice - 2 * hierarchy) < 1e-4 * std::fabs(hierarchy),
          "an instance at m=2 draws twice the current");
    // a row with two select lines at one level solves as its merged copy does
    {
        std::string body = "Vsa sa 0 0.45\nVsb sb 0 0.45\nVsc sc 0 0.3\nVin in 0 0.4\n" +
                           flatten_deck(merging, "XA sa sa sc in outa vdd 0 row\nXB sa sb sc in outb vdd 0 row_tied\n", nominal);
        auto rows = printed("merged", header + body + ".control\nop\nprint v(outa) v(outb)\n.endc\n.end\n",
                            {"v(outa)", "v(outb)"});
        double full = rows[0], merged = rows[1];
        std::printf("      row output: %.6f in full, %.6f merged\n", full, merged);
        check(std::isfinite(full) && std::fabs(full - 0.7) > 1e-3 && std::fabs(full - merged) < 1e-6,
              "the merged row solves as the full row does");
    }

    std::cout << (failures ? "FAILED, " : "passed, ") << failures << " failed checks\n";
    return failures ? 1 : 0;
}
