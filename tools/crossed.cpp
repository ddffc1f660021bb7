// collevel_crossed: block decks at the crossings of the specification's ranges
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "bench/spice.hpp"
#include "crossed_run.hpp"
#include "link.hpp"
#include "prbs.hpp"

namespace {

struct Crossing {
    std::string name;
    std::string process;
    double vdd;
    double temp;
    double passives;  // rscale and cscale
    std::string why;
};

// Crossings of process, supply, temperature and passive spread that the five locked
// corners leave out. Each pairs a process with the supply, temperature or passive
// spread that the locked corners give to the other process.
const std::vector<Crossing> crossings = {
    {"ss_cold_fast_rc", "ss", 0.665, 0, 0.85, "slow and cold, passives against the transistors"},
    {"ss_hot_fast_rc", "ss", 0.665, 125, 0.85, "slow and hot, passives against the transistors"},
    {"ss_cold_high_supply", "ss", 0.735, 0, 1.15, "slow and cold at high supply"},
    {"ff_hot_low_supply", "ff", 0.665, 125, 0.85, "fast and hot at low supply"},
    {"ff_hot_low_supply_slow_rc", "ff", 0.665, 125, 1.15, "fast and hot at low supply, passives against"},
    {"ff_cold_slow_rc", "ff", 0.735, 0, 1.15, "fast and cold, passives against the transistors"},
};

using collevel::read_text;

// Cursors, outer level and PRBS7 eye from the front-end pulse deck's waveform: a +3 at
// 0.5 ns and a -3 at 2.0 ns, so the unit pulse is their difference over six.
std::string pulse_figures(const std::string& dir) {
    collevel::Table table = collevel::read_wrdata(dir + "/pulse.txt");
    const auto& t = table.column("time");
    const auto& vd = table.column("vd");
    auto at = [&](double time) {
        size_t i = std::upper_bound(t.begin(), t.end(), time) - t.begin();
        if (i == 0 || i >= t.size()) throw std::runtime_error("pulse waveform too short in " + dir);
        double w = (time - t[i - 1]) / (t[i] - t[i - 1]);
        return vd[i - 1] + w * (vd[i] - vd[i - 1]);
    };
    collevel::model::Pulse pulse;
    for (int ps = 0; ps <= 1400; ++ps) pulse.volts.push_back((at(0.5e-9 + ps * 1e-12) - at(2.0e-9 + ps * 1e-12)) / 6);

    const std::vector<int> symbols = prbs::pam4_symbols(prbs::pam4_period);
    collevel::model::SamplingInstant best = collevel::model::best_sampling_instant(pulse, symbols);
    double h0 = pulse.at(best.tau_ps);
    int open = 0;
    for (int tau = best.tau_ps - 62; tau <= best.tau_ps + 62; ++tau)
        if (collevel::model::smallest_eye(collevel::model::eye_openings(
                collevel::model::sample_pattern(pulse, symbols, tau), symbols)) > 0)
            ++open;
    char text[256];
    std::snprintf(text, sizeof text,
                  " h_pre_ratio=%.4f h_post_ratio=%.4f outer_level_mv=%.1f pulse_eye_mv=%.1f pulse_eye_ui=%.2f",
                  pulse.at(best.tau_ps - collevel::model::kSymbolPs) / h0,
                  pulse.at(best.tau_ps + collevel::model::kSymbolPs) / h0, 3e3 * h0,
                  1e3 * collevel::model::smallest_eye(best.eyes), open / collevel::model::kSymbolPs);
    return text;
}

std::string upper(std::string text) {
    for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

// The deck as signoff would run it at this corner: its own model and temperature lines
// dropped, the corner's header first and the corner's parameters last, so they win.
std::string corner_deck(const std::string& deck, const std::string& root, const Crossing& corner,
                        const std::string& pdk) {
    std::ostringstream out;
    std::istringstream lines(deck);
    std::string line;
    bool title = true;
    char params[160];
    std::snprintf(params, sizeof params, ".param vdd=%g\n.param rscale=%g\n.param cscale=%g\n.param wire=1.5e-16\n",
                  corner.vdd, corner.passives, corner.passives);
    while (std::getline(lines, line)) {
        if (title) {
            out << line << " (" << corner.name << ")\n";
            out << ".include " << pdk << "/asap7/models/ngspice/7nm_" << upper(corner.process) << ".pm\n";
            out << ".temp " << corner.temp << "\n" << params;
            title = false;
            continue;
        }
        std::string lower = line;
        for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (lower.rfind(".temp", 0) == 0) continue;
        if (lower.rfind(".include", 0) == 0 && lower.find("/models/ngspice/") != std::string::npos) continue;
        if (lower.rfind(".end", 0) == 0 && lower.rfind(".endc", 0) != 0 && lower.rfind(".ends", 0) != 0) {
            out << params << line << "\n";
            continue;
        }
        if (lower.rfind(".include", 0) == 0) {
            std::string path = line.substr(8);
            size_t first = path.find_first_not_of(" \t\"");
            size_t last = path.find_last_not_of(" \t\"");
            path = path.substr(first, last - first + 1);
            if (path[0] != '/') path = root + "/" + path;
            out << ".include \"" << path << "\"\n";
            continue;
        }
        out << line << "\n";
    }
    return out.str();
}

// The deck with its boost1 and boost0 sources set to `boost`
std::string with_boost(const std::string& deck, int boost) {
    std::ostringstream out;
    std::istringstream lines(deck);
    std::string line;
    int found = 0;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, plus, minus, value;
        if (fields >> name >> plus >> minus >> value && (name == "Vboost1" || name == "Vboost0")) {
            int bit = name == "Vboost1" ? 1 : 0;
            out << name << " " << plus << " " << minus << " " << (((boost >> bit) & 1) ? "{vdd}" : "0") << "\n";
            ++found;
            continue;
        }
        out << line << "\n";
    }
    if (found != 2) throw std::runtime_error("the deck has no Vboost1 and Vboost0 sources to set");
    return out.str();
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> chosen;
    int boost = -1;
    int first = 1;
    while (first + 1 < argc && std::string(argv[first]) == "--boost") {
        boost = std::atoi(argv[first + 1]);
        if (boost < 0 || boost > 3 || std::string(argv[first + 1]).size() != 1) {
            std::cerr << "collevel_crossed: boost setting " << argv[first + 1] << " is not 0 to 3\n";
            return 2;
        }
        first += 2;
    }
    while (first + 1 < argc && std::string(argv[first]) == "--crossing") {
        std::string name = argv[first + 1];
        bool known = std::any_of(crossings.begin(), crossings.end(),
                                 [&](const Crossing& corner) { return corner.name == name; });
        if (!known) {
            std::cerr << "collevel_crossed: no crossing named " << name << "\n";
            return 2;
        }
        chosen.push_back(name);
        first += 2;
    }
    if (argc - first < 2) {
        std::cerr << "usage: collevel_crossed [--boost N] [--crossing NAME]... OUT_DIR DECK...\n";
        return 2;
    }
    const char* pdk_env = std::getenv("PDK_ROOT");
    std::string pdk = pdk_env ? pdk_env : "/opt/pdk";
    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer)) return 1;
    std::string root = buffer;
    std::string out_dir = argv[first];
    mkdir(out_dir.c_str(), 0755);

    int failed = 0;
    std::ofstream summary(out_dir + "/summary.txt");
    for (int i = first + 1; i < argc; ++i) {
        std::string deck_path = argv[i];
        std::string deck = read_text(deck_path);
        std::string stem = deck_path.substr(deck_path.rfind('/') + 1);
        stem = stem.substr(0, stem.rfind('.'));
        std::string name_stem = stem;
        if (boost >= 0) {
            deck = with_boost(deck, boost);
            name_stem += "_boost" + std::to_string(boost);
        }
        for (const Crossing& corner : crossings) {
            if (!chosen.empty() && std::find(chosen.begin(), chosen.end(), corner.name) == chosen.end()) continue;
            std::string dir = out_dir + "/" + name_stem + "_" + corner.name;
            mkdir(dir.c_str(), 0755);
            std::ofstream(dir + "/run.sp") << corner_deck(deck, root, corner, pdk);
            std::ofstream(dir + "/.spiceinit") << "set num_threads=1\nosdi " << pdk
                                               << "/asap7/models/osdi/bsimcmg.osdi\n";
            std::string command = "cd '" + dir + "' && ngspice -b run.sp > run.log 2>&1";
            int status = std::system(command.c_str());
            int exit_code = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
            std::string log = read_text(dir + "/run.log");
            std::string failure = collevel::crossed_run_failure(exit_code, log);
            bool bad = !failure.empty();

            summary << name_stem << " " << corner.name << (bad ? " FAILED (" + failure + ")" : "") << " :";
            std::istringstream lines(log);
            std::string line;
            while (std::getline(lines, line)) {
                std::istringstream fields(line);
                std::string name, equals, value;
                if (fields >> name >> equals >> value && equals == "=" && name.find('(') == std::string::npos)
                    summary << " " << name << "=" << value;
            }
            if (!bad && stem == "pulse") {
                try {
                    summary << pulse_figures(dir);
                } catch (const std::exception& error) {
                    summary << " FAILED: " << error.what();
                    bad = true;
                }
            }
            summary << "\n";
            summary.flush();
            if (bad) ++failed;
            std::cout << name_stem << " at " << corner.name
                      << (bad ? ": FAILED, " + failure + ", see " + dir + "/run.log" : ": done") << "\n";
        }
    }
    std::cout << failed << " runs failed; figures in " << out_dir << "/summary.txt\n";
    return failed ? 1 : 0;
}
