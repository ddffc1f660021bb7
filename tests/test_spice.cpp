// Tests of run_ngspice on resistor dividers
#include <filesystem>
#include <string>
#include <sys/resource.h>

#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;
namespace fs = std::filesystem;

static std::string divider_deck(const std::string& part) {
    return "* divider\n"
           ".include \"" + part + "\"\n"
           "V1 top 0 1\n"
           "R1 top mid 1k\n"
           ".control\nop\nset wr_singlescale\nset wr_vecnames\nwrdata out.txt v(mid) v(top)\n"
           "echo analysis_done\n.endc\n.end\n";
}

static std::string folder(const std::string& root, const std::string& name, const std::string& lower) {
    std::string path = root + "/" + name;
    fs::create_directories(path);
    write_text(path + "/part.sp", "R2 mid 0 " + lower + "\n");
    write_text(path + "/divider.sp", divider_deck("part.sp"));
    return path;
}

static double children_cpu() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
}

static double mid_volts(const std::string& dir) { return read_wrdata(dir + "/out.txt", 1).column("v(mid)")[0]; }

int main(int argc, char** argv) {
    std::string root = fs::absolute(argc > 1 ? argv[1] : "build/test_spice_run").string();
    fs::remove_all(root);
    fs::create_directories(root);

    // known answers
    std::string first = folder(root, "first", "3k");
    run_ngspice(first, "divider.sp", "divider.log");
    check("1k over 3k gives 0.75 V", near(mid_volts(first), 0.75, 1e-9));
    check("one thread a run", read_text(first + "/.spiceinit").find("set num_threads=1\n") != std::string::npos);

    // The same deck in a second folder runs again, and a changed include in the first
    // folder is simulated rather than read back.
    std::string second = folder(root, "second", "3k");
    run_ngspice(second, "divider.sp", "divider.log");
    check("a second folder simulates its own run",
          near(mid_volts(second), 0.75, 1e-9) && read_text(second + "/divider.log").find("analysis_done") != std::string::npos);
    write_text(first + "/part.sp", "R2 mid 0 1k\n");
    fs::remove(first + "/out.txt");
    run_ngspice(first, "divider.sp", "divider.log");
    check("1k over 1k gives 0.5 V", near(mid_volts(first), 0.5, 1e-9));

    // runs that must fail
    std::string failing = folder(root, "failing", "3k");
    std::string unfinished = divider_deck("part.sp");
    unfinished.erase(unfinished.find("echo analysis_done\n"), 19);
    write_text(failing + "/divider.sp", unfinished);
    check("a run that never finishes throws", throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "never finished"));
    write_text(failing + "/divider.sp", "* broken\n.include part.sp\nX1 top mid nosuch\n.control\nop\necho analysis_done\n.endc\n.end\n");
    check("an ngspice error throws", throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "ngspice failed"));
    write_text(failing + "/divider.sp", "* broken\n.include part.sp\nV1 top 0 1\nR1 top mid\n.control\nop\n"
                                        "echo analysis_done\n.endc\n.end\n");
    check("a resistor line without a value throws",
          throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "instance line, ignored"));
    check("a missing deck throws", throws([&] { run_ngspice(failing, "nothere.sp", "nothere.log"); }));
    check("a missing folder throws", throws([&] { run_ngspice(root + "/nothere", "divider.sp", "divider.log"); }));

    // CPU of each run: a transient of 300,000 points, against the children's
    // total around it, and every run so far listed, the failed ones too
    std::string busy = folder(root, "busy", "3k");
    write_text(busy + "/busy.sp", "* busy\nV1 top 0 SIN(0 1 1meg)\nR1 top mid 1k\nC1 mid 0 1n\n"
                                  ".control\ntran 1n 0.3m 0 1n\necho analysis_done\n.endc\n.end\n");
    auto before = simulation_costs();
    double started = children_cpu();
    run_ngspice(busy, "busy.sp", "busy.log");
    double spent = children_cpu() - started;
    auto after = simulation_costs();
    check("one cost a run", after.size() == before.size() + 1 && after.back().dir == busy && after.back().deck == "busy.sp");
    check("a run's CPU is the child's own", spent > 0.2 && near(after.back().cpu, spent, 0.05 * spent));
    size_t failing_runs = 0;
    for (const auto& cost : after) failing_runs += cost.dir == failing;
    check("failed runs are costed", failing_runs == 4);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
