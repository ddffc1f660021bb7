// The lane deck's end marker on a stand-in circuit, run to its stop time and cut short
#include <filesystem>
#include <stdexcept>
#include <string>

#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;
namespace fs = std::filesystem;

// The lane deck from its options on, behind the stand-in circuit
static std::string stub_deck(const std::string& cases, const std::string& before_run) {
    std::string lane = read_text("bench/lane.sp");
    size_t options = lane.find(".options klu");
    size_t control = lane.find(".control\nrun\n");
    if (options == std::string::npos || control == std::string::npos)
        throw std::runtime_error("bench/lane.sp has no .options klu or no .control starting with run");
    lane.insert(control + 9, before_run);
    return read_text(cases + "/lane_end/stub.sp") + "\n" + lane.substr(options);
}

static std::string run_folder(const std::string& root, const std::string& name, const std::string& deck) {
    std::string dir = root + "/" + name;
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_text(dir + "/lane.sp", deck);
    return dir;
}

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    std::string root = fs::absolute(argc > 2 ? argv[2] : "build/test_lane_deck_run").string();

    // run to the stop time
    std::string full = run_folder(root, "full", stub_deck(cases, ""));
    bool ran = !throws([&] { run_ngspice(full, "lane.sp", "lane.log"); });
    check("a whole transient passes the end check", ran);
    if (ran) {
        Table table = read_wrdata(full + "/lane.txt");
        check("a whole transient writes every vector", table.names.size() == 36 && table.has("i(vsup)") &&
                                                           table.has("v(xrx.ck1)") && table.has("v(dout23)"));
        check("a whole transient reaches 2 ns", near(table.column("time").back(), 2e-9, 1e-15));
    }

    // cut short at 0.7 ns with exit code 0
    std::string cut = run_folder(root, "cut", stub_deck(cases, "stop when time > 0.7n\n"));
    check("a transient cut short fails the end check",
          throws([&] { run_ngspice(cut, "lane.sp", "lane.log"); }, "never finished"));
    check("a transient cut short writes no waveforms", !fs::exists(cut + "/lane.txt"));
    check("a transient cut short says where it ended",
          read_text(cut + "/lane.log").find("transient ended at 7.0") != std::string::npos);

    // a stand-in without the stop time must not run
    std::string deck = stub_deck(cases, "");
    deck.erase(deck.find(".param stop=2n"), 14);
    std::string unset = run_folder(root, "unset", deck);
    check("a deck without a stop time fails",
          throws([&] { run_ngspice(unset, "lane.sp", "lane.log"); }));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
