// End check of the crossed-corner runs: written logs, a stand-in deck and real decks cut short
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include "bench/spice.hpp"
#include "check.hpp"
#include "crossed_run.hpp"

using namespace collevel;
namespace fs = std::filesystem;

// The deck with a pause at `time` before its first analysis, as a transient that stops
// early leaves it
static std::string cut_short(const std::string& deck, const std::string& time) {
    std::string text = deck;
    size_t control = text.find(".control\n");
    if (control == std::string::npos) return "";
    return text.insert(control + 9, "stop when time > " + time + "\n");
}

struct CrossedRun {
    int exit_code = -1;
    std::string summary;
};

// One deck through collevel_crossed at one crossing, in its own folder
static CrossedRun run_crossed(const std::string& crossed, const std::string& root, const std::string& name,
                              const std::string& deck) {
    std::string dir = root + "/" + name;
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_text(dir + "/" + name + ".sp", deck);
    std::string command = "'" + crossed + "' --crossing ss_hot_fast_rc '" + dir + "/out' '" + dir + "/" + name +
                          ".sp' > '" + dir + "/crossed.txt' 2>&1";
    int status = std::system(command.c_str());
    CrossedRun run;
    run.exit_code = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    if (fs::exists(dir + "/out/summary.txt")) run.summary = read_text(dir + "/out/summary.txt");
    return run;
}

static bool passed_run(const CrossedRun& run) {
    return run.exit_code == 0 && !run.summary.empty() && run.summary.find("FAILED") == std::string::npos;
}

static bool stopped_run(const CrossedRun& run) {
    return run.exit_code == 1 && run.summary.find("FAILED (a transient ended before its stop time)") != std::string::npos;
}

int main(int argc, char** argv) {
    std::string cases = std::string(argc > 1 ? argv[1] : "tests/cases") + "/crossed";
    std::string root = fs::absolute(argc > 2 ? argv[2] : "build/test_crossed_run").string();
    std::string crossed = fs::absolute(argc > 3 ? argv[3] : "build/tools/collevel_crossed").string();

    // written logs
    std::string ended = read_text(cases + "/ended.log");
    std::string stopped = read_text(cases + "/stopped_early.log");
    check("a log that reached its end passes", crossed_run_failure(0, ended).empty());
    check("a log that reached its end fails on a nonzero exit", !crossed_run_failure(1, ended).empty());
    check("a transient stopped early fails",
          crossed_run_failure(1, stopped).find("before its stop time") != std::string::npos);
    check("a transient stopped early fails even on exit 0",
          crossed_run_failure(0, stopped).find("before its stop time") != std::string::npos);
    check("a log without the end marker fails",
          crossed_run_failure(0, read_text(cases + "/no_marker.log")).find("analysis_done") != std::string::npos);
    check("an aborted transient fails despite its marker",
          crossed_run_failure(0, read_text(cases + "/aborted.log")).find("ngspice reported") != std::string::npos);
    check("an empty log fails", !crossed_run_failure(0, "").empty());
    check("the marker inside a longer line does not count",
          !crossed_run_failure(0, "results follow\nno analysis_done yet\n").empty());

    // stand-in deck through collevel_crossed
    std::string stub = read_text(cases + "/stub.sp");
    CrossedRun whole = run_crossed(crossed, root, "stub", stub);
    check("the stand-in deck that reaches its stop time passes", passed_run(whole));
    check("the stand-in deck's figure reaches the summary", whole.summary.find(" out_end=") != std::string::npos);
    check("the stand-in deck stopped early fails", stopped_run(run_crossed(crossed, root, "stub_cut", cut_short(stub, "0.4n"))));
    std::string unmarked = stub;
    unmarked.erase(unmarked.find("echo analysis_done\n"), 19);
    CrossedRun no_marker = run_crossed(crossed, root, "stub_unmarked", unmarked);
    check("a deck that prints no end marker fails",
          no_marker.exit_code == 1 && no_marker.summary.find("FAILED (no analysis_done") != std::string::npos);

    // two cheap crossed decks, whole and stopped early
    for (const char* name : {"slicer_timing", "ckbuf"}) {
        std::string deck = read_text(std::string("bench/") + name + ".sp");
        check(std::string(name) + " reaching its stop time passes", passed_run(run_crossed(crossed, root, name, deck)));
        check(std::string(name) + " stopped early fails",
              stopped_run(run_crossed(crossed, root, std::string(name) + "_cut", cut_short(deck, "0.6n"))));
    }

    // every deck of make crossed checks its stop time before its end marker
    std::istringstream makefile(read_text("tools/tools.mk"));
    std::string line, decks;
    while (std::getline(makefile, line))
        if (line.rfind("CROSSED_DECKS ?=", 0) == 0) decks = line.substr(16);
    std::istringstream names(decks);
    std::string name;
    int counted = 0;
    while (names >> name) {
        std::string deck = read_text("bench/" + name + ".sp");
        size_t check_at = deck.find("before its stop time");
        size_t marker = deck.rfind("echo analysis_done");
        check(name + " checks its stop time before its end marker",
              check_at != std::string::npos && marker != std::string::npos && check_at < marker);
        ++counted;
    }
    check("make crossed lists its decks", counted >= 8);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
