// collevel_bench trim: offset calibration on mismatch draws 1 to 4
#include "trim.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "dac.hpp"
#include "draw.hpp"
#include "kick.hpp"
#include "measure.hpp"
#include "mismatch.hpp"
#include "model_terms.hpp"
#include "spice.hpp"

namespace collevel {

namespace {

// One decision of slicer s at the input difference held in the vector `level`, left in d.
// The second evaluation is read: the first one, straight from the operating point, put a
// nominal slicer 15 mV off.
std::string probe_lines(const std::string& s, const std::string& level, double input_cm) {
    std::string text;
    text += "let vp = " + number(input_cm) + " + " + level + " / 2\n";
    text += "let vn = " + number(input_cm) + " - " + level + " / 2\n";
    text += "alter vip" + s + " dc = $&vp\nalter vin" + s + " dc = $&vn\n";
    text += "tran 1p 211p 0 2p\nset tranname = $curplot\n";
    text += "let d = v(outp" + s + ")[length(v(outp" + s + ")) - 1] - v(outn" + s + ")[length(v(outn" + s + ")) - 1]\n";
    text += "setplot const\nlet d = {$tranname}.d\ndestroy $tranname\nlet probes = probes + 1\n";
    return text;
}

// Bisection of lo..hi over `steps` steps. Midpoints outside glo..ghi are decided towards
// that band without a transient, and the flags loimp and hiimp mark a bound so taken.
std::string search_loop(const std::string& s, int steps, double input_cm) {
    std::string text = "let step = 0\nwhile step < " + std::to_string(steps) + "\n";
    text += "let mid = (lo + hi) / 2\n";
    text += "let side = 0\nif mid < glo\nlet side = -1\nend\nif mid > ghi\nlet side = 1\nend\n";
    text += "if side < 0\nlet lo = mid\nlet loimp = 1\nend\n";
    text += "if side > 0\nlet hi = mid\nlet hiimp = 1\nend\n";
    text += "if side * side < 1\n" + probe_lines(s, "mid", input_cm);
    text += "if d > 0\nlet hi = mid\nlet hiimp = 0\nelse\nlet lo = mid\nlet loimp = 0\nend\nend\n";
    text += "let step = step + 1\nend\n";
    return text;
}

}  // namespace

std::string slicer_search_control(const std::vector<TripSet>& sets, int slicer, double input_cm, int steps) {
    std::string s = std::to_string(slicer);
    std::string text;
    std::vector<std::string> done;
    for (const auto& set : sets) {
        size_t i = slicer;
        if (slicer < 0 || i >= set.vthp.size() || i >= set.vthn.size() || i >= set.low.size() || i >= set.high.size())
            throw std::runtime_error("trip set " + set.name + " has no slicer " + s);
        if (!set.guess.empty() && (set.guess.size() != set.vthp.size() || !(set.spread > 0)))
            throw std::runtime_error("trip set " + set.name + " has a guess without a band or of the wrong length");
        if (!set.guess_after.empty() &&
            (set.guess.empty() || std::find(done.begin(), done.end(), set.guess_after) == done.end()))
            throw std::runtime_error("trip set " + set.name + " is guessed after " + set.guess_after +
                                     ", which is not an earlier set");
        int count = set.steps > 0 ? set.steps : steps;
        std::string name = "trip_" + set.name;

        text += "* set " + set.name + "\n";
        text += "alter vthp" + s + " dc = " + number(set.vthp[i]) + "\nalter vthn" + s + " dc = " + number(set.vthn[i]) + "\n";
        text += "let probes = 0\nlet loimp = 0\nlet hiimp = 0\n";
        text += "let lo = " + number(set.low[i]) + "\nlet hi = " + number(set.high[i]) + "\n";
        if (set.guess.empty()) {
            text += "let glo = lo\nlet ghi = hi\n";
        } else {
            std::string base = set.guess_after.empty() ? "0" : "trip_" + set.guess_after;
            text += "let glo = " + base + " + (" + number(set.guess[i] - set.spread) + ")\n";
            text += "let ghi = " + base + " + (" + number(set.guess[i] + set.spread) + ")\n";
        }
        text += search_loop(s, count, input_cm);

        // The bounds taken without a transient are probed. Below the trip the slicer
        // decides 0, above it 1.
        text += "let failed = 0\n";
        text += "if loimp > 0\n" + probe_lines(s, "lo", input_cm) + "if d > 0\nlet failed = 1\nend\nend\n";
        text += "if hiimp > 0\n" + probe_lines(s, "hi", input_cm) + "let above = 0\nif d > 0\nlet above = 1\nend\nif above < 1\nlet failed = 1\nend\nend\n";
        text += "if failed > 0\necho guess_missed " + set.name + " " + s + "\n";
        text += "let lo = " + number(set.low[i]) + "\nlet hi = " + number(set.high[i]) + "\nlet glo = lo\nlet ghi = hi\n";
        text += search_loop(s, count, input_cm) + "end\n";

        text += "let " + name + " = (lo + hi) / 2\n";
        text += "echo trip " + set.name + " " + s + " $&" + name + "\n";
        text += "echo probes " + set.name + " " + s + " $&probes\n";
        done.push_back(set.name);
    }
    return text;
}

int probe_count(const std::string& log) {
    int total = 0;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string word, name;
        int slicer;
        double count;
        if (!(fields >> word) || word != "probes") continue;
        if (!(fields >> name >> slicer >> count) || !(fields >> std::ws).eof() || count < 0 || count != std::floor(count))
            throw std::runtime_error("unreadable probes line: " + line);
        total += (int)count;
    }
    return total;
}

std::map<std::string, std::vector<double>> read_trips(const std::string& log, const std::vector<TripSet>& sets,
                                                      int steps) {
    std::map<std::string, std::vector<double>> trips;
    std::map<std::string, std::vector<bool>> seen;
    for (const auto& set : sets) {
        trips[set.name].assign(set.vthp.size(), 0);
        seen[set.name].assign(set.vthp.size(), false);
    }
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string word, name;
        int slicer;
        double value;
        if (!(fields >> word) || word != "trip") continue;
        if (!(fields >> name >> slicer >> value) || !(fields >> std::ws).eof() || !trips.count(name) || slicer < 0 ||
            slicer >= (int)trips[name].size() || !std::isfinite(value))
            throw std::runtime_error("unreadable trip line: " + line);
        trips[name][slicer] = value;
        seen[name][slicer] = true;
    }
    for (const auto& set : sets)
        for (size_t i = 0; i < set.vthp.size(); ++i) {
            if (!seen[set.name][i])
                throw std::runtime_error("no trip for slicer " + std::to_string(i) + " in set " + set.name);
            double last = (set.high[i] - set.low[i]) / std::pow(2.0, set.steps > 0 ? set.steps : steps);
            double trip = trips[set.name][i];
            if (trip < set.low[i] + 1.5 * last || trip > set.high[i] - 1.5 * last)
                throw std::runtime_error("slicer " + std::to_string(i) + " in set " + set.name +
                                         " tripped at the end of its window");
        }
    return trips;
}

FrontEnd read_front_end(const std::string& log) {
    FrontEnd front;
    bool cal = false, run = false;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string word, mode;
        double offset, cm;
        if (!(fields >> word) || word != "frontend") continue;
        if (!(fields >> mode >> offset >> cm) || !(fields >> std::ws).eof() || !std::isfinite(offset) ||
            !std::isfinite(cm))
            throw std::runtime_error("unreadable front-end line: " + line);
        if (mode == "cal") {
            front.offset_cal = offset;
            cal = true;
        } else if (mode == "run") {
            front.offset_run = offset;
            front.output_cm = cm;
            run = true;
        } else {
            throw std::runtime_error("unknown front-end mode: " + line);
        }
    }
    if (!cal || !run) throw std::runtime_error("the front-end log lacks an operating point");
    return front;
}

LogicCodes read_logic_codes(const std::string& model_text, const std::string& codes_text) {
    auto fields = read_text_fields(model_text);
    if (!fields.count("final_state")) throw std::runtime_error("model.txt has no final_state");
    if (fields["final_state"] != "TRACK") {
        std::string cal_fail = fields.count("cal_fail") ? fields["cal_fail"] : "unknown";
        throw std::runtime_error("bring-up ended in " + fields["final_state"] + " (cal_fail " + cal_fail + ")");
    }

    auto integer = [&](const std::string& name) {
        if (!fields.count(name)) throw std::runtime_error("model.txt has no " + name);
        size_t used = 0;
        int value = std::stoi(fields[name], &used);
        if (used != fields[name].size()) throw std::runtime_error("model.txt has a bad " + name);
        return value;
    };
    LogicCodes codes;
    for (int i = 0; i < slicers; ++i) {
        codes.zero[i] = integer("zero_code_" + std::to_string(i));
        if (codes.zero[i] < 0 || codes.zero[i] > 255) throw std::runtime_error("zero code out of range in model.txt");
    }
    codes.boost = integer("boost");
    if (codes.boost < 0 || codes.boost > 3) throw std::runtime_error("boost out of range in model.txt");
    if (!fields.count("tau_ps")) throw std::runtime_error("model.txt has no tau_ps");
    codes.tau = std::stod(fields["tau_ps"]) * 1e-12;

    std::istringstream list(codes_text);
    std::array<bool, slicers> seen{};
    int slicer, code, count = 0;
    while (list >> slicer >> code) {
        if (slicer < 0 || slicer >= slicers || code < 0 || code > 255 || seen[slicer])
            throw std::runtime_error("bad line in the model's codes.txt");
        codes.final[slicer] = code;
        seen[slicer] = true;
        ++count;
    }
    if (!list.eof() || count != slicers) throw std::runtime_error("the model's codes.txt is not eight codes");
    return codes;
}

std::array<double, 2> referral_window(double difference) {
    double low = std::min(0.7 * difference, 1.3 * difference), high = std::max(0.7 * difference, 1.3 * difference);
    return {low - 0.12, high + 0.12};
}

int nearest_zero_code(const std::vector<double>& threshold_of_code) {
    if (threshold_of_code.size() != 256) throw std::runtime_error("threshold table is not 256 codes");
    int best = 0;
    for (int code = 1; code < 256; ++code)
        if (std::fabs(threshold_of_code[code]) < std::fabs(threshold_of_code[best])) best = code;
    return best;
}

double operating_target(int slicer, double level) {
    switch (slicer % 4) {
        case 0: return -2 * level / 3;
        case 1: return 0;
        case 2: return 2 * level / 3;
        default: return level;
    }
}

static double largest_magnitude(const std::vector<double>& values) {
    double worst = 0;
    for (double v : values) {
        if (!std::isfinite(v)) throw std::runtime_error("a trim figure is not a number");
        if (std::fabs(v) > std::fabs(worst)) worst = v;
    }
    return worst;
}

TrimFigures trim_figures(const std::vector<DrawErrors>& draws, double level) {
    if (draws.empty()) throw std::runtime_error("no draws to judge");
    if (!std::isfinite(level) || level <= 0) throw std::runtime_error("the outer level is not positive");
    TrimFigures figures;
    std::vector<double> pretrim, residual, operating, reach;
    for (const auto& draw : draws) {
        size_t count = draw.pretrim.size();
        if (count == 0 || draw.residual.size() != count || draw.operating.size() != count || draw.reach.size() != count)
            throw std::runtime_error("a draw has unequal or empty slicer lists");
        figures.draw_pretrim.push_back(largest_magnitude(draw.pretrim));
        figures.draw_residual.push_back(largest_magnitude(draw.residual));
        figures.draw_operating.push_back(largest_magnitude(draw.operating));
        pretrim.insert(pretrim.end(), draw.pretrim.begin(), draw.pretrim.end());
        residual.insert(residual.end(), draw.residual.begin(), draw.residual.end());
        operating.insert(operating.end(), draw.operating.begin(), draw.operating.end());
        reach.insert(reach.end(), draw.reach.begin(), draw.reach.end());
    }
    figures.pretrim = largest_magnitude(pretrim);
    figures.residual = largest_magnitude(residual);
    figures.operating = largest_magnitude(operating);

    double sum = 0;
    for (double v : pretrim) sum += v * v;
    figures.offset_sigma = std::sqrt(sum / pretrim.size());
    figures.reach = *std::min_element(reach.begin(), reach.end());
    if (!std::isfinite(figures.reach)) throw std::runtime_error("a reach is not a number");
    figures.headroom = 0.95 * figures.reach - (level + 4 * figures.offset_sigma);
    return figures;
}

std::map<std::string, double> cpu_by_step(const std::vector<SimulationCost>& costs, const std::string& corner_dir) {
    static const std::map<std::string, std::string> once = {
        {"trim_nominal", "nominal"}, {"pulse", "pulse"}, {"front_end", "curve"},
        {"trim_terms", "terms"},     {"trim_kick", "kick"}};
    std::map<std::string, double> steps;
    for (const auto& [folder, step] : once) steps[step] = 0;
    for (const char* step : {"front_end", "bank", "referral", "trips"}) steps[step] = 0;

    for (const auto& cost : costs) {
        std::string where = cost.dir + "/" + cost.deck;
        if (cost.dir.compare(0, corner_dir.size() + 1, corner_dir + "/") != 0)
            throw std::runtime_error("an ngspice run outside the corner's folder: " + where);
        std::string path = cost.dir.substr(corner_dir.size() + 1);
        std::string top = path.substr(0, path.find('/'));
        std::string rest = top.size() < path.size() ? path.substr(top.size() + 1) : "";
        std::string step;
        if (once.count(top)) {
            step = once.at(top);
        } else if (top.compare(0, 9, "trim_draw") == 0 && top.size() > 9 &&
                   top.find_first_not_of("0123456789", 9) == std::string::npos) {
            // the slicer decks are referral<i>.sp and trips<i>.sp
            auto slicer_deck = [&](const std::string& stem) {
                const std::string& deck = cost.deck;
                if (!rest.empty() || deck.size() <= stem.size() + 3 || deck.compare(0, stem.size(), stem) != 0 ||
                    deck.compare(deck.size() - 3, 3, ".sp") != 0)
                    return false;
                return deck.substr(stem.size(), deck.size() - stem.size() - 3).find_first_not_of("0123456789") ==
                       std::string::npos;
            };
            if (rest.empty() && cost.deck == "frontend.sp") step = "front_end";
            else if ((rest.empty() && cost.deck == "reference.sp") || rest.compare(0, 8, "bank_dac") == 0) step = "bank";
            else if (slicer_deck("referral")) step = "referral";
            else if (slicer_deck("trips")) step = "trips";
            if (!step.empty()) steps[step + "_draw" + top.substr(9)] += cost.cpu;
        }
        if (step.empty()) throw std::runtime_error("an ngspice run outside every trim step: " + where);
        steps[step] += cost.cpu;
    }
    return steps;
}

namespace {

constexpr int draws = 4;
// Trip searches span 30 mV about the referral's prediction, and 7 steps resolve 0.23 mV.
// Each set spends transients only in a band about the prediction. On draws 1 to 4 at tt
// the trips lay within 1.3 mV of it at the nominal zero code, where the table is read next
// to its finely searched middle point, and within 3.9 and 4.3 mV at the zero and operating
// codes, where the table bends between its points.
constexpr int trip_steps = 7;
constexpr double trip_window = 0.015;
constexpr double residual_spread = 0.004;
constexpr double pretrim_spread = 0.0015;
constexpr double operating_spread = 0.005;

void print_figure(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

// A search window about the threshold that the referral predicts. The search spends
// transients only within `spread` of the prediction, and checks the bounds it took without.
TripSet window_set(const std::string& name, const DrawMeasure& measure, const std::array<int, slicers>& codes,
                   double spread) {
    TripSet set;
    set.name = name;
    set.spread = spread;
    for (int i = 0; i < slicers; ++i) {
        double predicted = measure.table[i][codes[i]];
        set.vthp.push_back(measure.bank.vthp[i][codes[i]]);
        set.vthn.push_back(measure.bank.vthn[i][codes[i]]);
        set.low.push_back(predicted - trip_window);
        set.high.push_back(predicted + trip_window);
        set.guess.push_back(predicted);
    }
    return set;
}

struct DrawResult {
    DrawErrors errors;
    LogicCodes codes;
    FrontEnd front;
    double model_cpu = 0;
};

DrawResult trim_draw(const Corner& corner, const SubcircuitLibrary& library, int seed, const PulseResponse& pulse,
                     const LargeSignalCurve& curve, double level, int nominal_zero, const ModelTerms& terms,
                     const SlicerReferral& nominal) {
    DrawMeasure measure = measure_draw(corner, library, seed, slicers, &nominal);
    std::string dir = corner.dir + "/trim_" + draw_name(seed);

    // the logic calibrates on the model with these tables and offsets
    std::array<double, slicers> offsets{};
    offsets.fill(-measure.front.offset_cal);
    std::vector<std::vector<double>> tables(measure.table.begin(), measure.table.end());
    ModelRun run =
        run_model_per_slicer(corner, pulse, curve, tables, offsets, model_terms_text(terms), make_folder(dir, "model"));
    DrawResult result;
    result.codes = read_logic_codes(run.model_text, run.codes_text);
    result.front = measure.front;

    // trip points at the zero codes, the nominal zero code and the operating codes
    std::array<int, slicers> pretrim_codes;
    pretrim_codes.fill(nominal_zero);
    std::vector<TripSet> sets = {window_set("residual", measure, result.codes.zero, residual_spread),
                                 window_set("pretrim", measure, pretrim_codes, pretrim_spread),
                                 window_set("operating", measure, result.codes.final, operating_spread)};
    auto trips = measure_trips_alone(corner, library, seed, sets, trip_steps, measure.front.output_cm, dir, "trips");

    // signal referred: the slicer trips where vop - von reaches its trip point
    auto& errors = result.errors;
    for (int i = 0; i < slicers; ++i) {
        double offset = measure.front.offset_run;
        errors.residual.push_back(trips["residual"][i] - offset);
        errors.pretrim.push_back(trips["pretrim"][i] - offset);
        errors.operating.push_back(trips["operating"][i] - offset - operating_target(i, level));
        const auto& table = measure.table[i];
        errors.reach.push_back(std::min(table[255] - table[nominal_zero], table[nominal_zero] - table[0]));
    }

    // The trip decks hold the threshold pins on ideal sources, so the shift that the DAC's
    // own output takes on under kickback is added here.
    add_kick_shifts(errors, terms.kick.shifts);
    return result;
}

// The nominal slice that the trim and kickback stages start from
struct NominalSlice {
    DrawMeasure measure;
    int zero_code = 0;
    PulseResponse pulse;
    LargeSignalCurve curve;
    StaticTerms statics;
    double level = 0;
};

void check_cells(const SubcircuitLibrary& library) {
    for (const char* cell : {"rx_term", "bias", "ctle", "tdac_ref", "tdac", "slicer", "srlatch", "ckbuf", "t2b",
                             "tspc_dff", "div2", "decap"})
        if (!library.has(cell)) throw std::runtime_error(std::string("the netlist has no ") + cell);
}

NominalSlice nominal_slice(const Corner& corner, const SubcircuitLibrary& library) {
    // nominal devices: the zero code the DAC and slicer give without mismatch
    NominalSlice slice;
    slice.measure = measure_draw(corner, library, 0, 1);
    slice.zero_code = nearest_zero_code(slice.measure.table[0]);
    double threshold_cm = 0.5 * (slice.measure.bank.vthp[0][128] + slice.measure.bank.vthn[0][128]);
    slice.pulse = characterise_pulse(corner, threshold_cm);
    slice.curve = characterise_front_end(corner).curve;

    // outer level at the model's instant, found by a run on nominal tables
    slice.statics = measure_static_terms(corner, library, 0, threshold_cm, make_folder(corner.dir, "trim_terms"));
    slice.level = outer_level(corner, slice.pulse, slice.curve, slice.measure.table[0], slice.statics,
                              make_folder(corner.dir, "trim_model"));
    return slice;
}

KickStage kick_stage(const Corner& corner, const SubcircuitLibrary& library, const NominalSlice& slice) {
    return measure_kick_stage(corner, library, slice.measure.table[0], slice.zero_code, slice.level,
                              slice.measure.bank.vcs, slice.measure.front.output_cm,
                              make_folder(corner.dir, "trim_kick"));
}

}  // namespace

int kick_bench() {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    check_cells(library);

    NominalSlice slice = nominal_slice(corner, library);
    KickStage kick = kick_stage(corner, library, slice);
    print_kick(kick);
    print_static_terms(slice.statics, "_nominal");
    print_figure("nominal_zero_code", slice.zero_code);
    print_figure("level_mv", slice.level * 1e3);
    print_figure("cpu_s", cpu_seconds());
    return 0;
}

int trim_bench() {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    check_cells(library);

    NominalSlice slice = nominal_slice(corner, library);
    int nominal_zero = slice.zero_code;
    const PulseResponse& pulse = slice.pulse;
    double level = slice.level;
    KickStage kick = kick_stage(corner, library, slice);

    // Every draw's model run takes the nominal slice's terms, as its trip points take the
    // nominal kickback shifts.
    ModelTerms terms;
    terms.statics = slice.statics;
    terms.kick = kick;
    terms.level = level;

    // two draws at a time, so that at most two ngspice runs share the machine
    std::vector<DrawResult> results(draws);
    std::vector<std::string> failures(draws);
    for (int first = 0; first < draws; first += 2) {
        std::vector<std::thread> workers;
        for (int d = first; d < std::min(first + 2, draws); ++d)
            workers.emplace_back([&, d] {
                try {
                    results[d] = trim_draw(corner, library, d + 1, pulse, slice.curve, level, nominal_zero, terms,
                                           slice.measure.referral[0]);
                } catch (const std::exception& error) {
                    failures[d] = error.what();
                }
            });
        for (auto& worker : workers) worker.join();
    }
    bool failed = false;
    for (int d = 0; d < draws; ++d)
        if (!failures[d].empty()) {
            std::cout << "draw" << d + 1 << "_failure: " << failures[d] << "\n";
            failed = true;
        }
    if (failed) throw std::runtime_error("a draw failed, see above");

    std::vector<DrawErrors> errors;
    for (const auto& result : results) errors.push_back(result.errors);
    TrimFigures figures = trim_figures(errors, level);

    for (int d = 0; d < draws; ++d) {
        std::string suffix = "_draw" + std::to_string(d + 1);
        print_figure("residual_mv" + suffix, figures.draw_residual[d] * 1e3);
        print_figure("pretrim_mv" + suffix, figures.draw_pretrim[d] * 1e3);
        print_figure("operating_mv" + suffix, figures.draw_operating[d] * 1e3);
        print_figure("ctle_offset_cal_mv" + suffix, results[d].front.offset_cal * 1e3);
        print_figure("ctle_offset_run_mv" + suffix, results[d].front.offset_run * 1e3);
        for (int i = 0; i < slicers; ++i) {
            std::string slicer = "_" + std::to_string(i) + suffix;
            print_figure("zero_code" + slicer, results[d].codes.zero[i]);
            print_figure("residual_mv" + slicer, results[d].errors.residual[i] * 1e3);
            print_figure("pretrim_mv" + slicer, results[d].errors.pretrim[i] * 1e3);
            print_figure("operating_mv" + slicer, results[d].errors.operating[i] * 1e3);
        }
    }
    print_kick(kick);
    print_static_terms(slice.statics, "_nominal");
    print_figure("nominal_zero_code", nominal_zero);
    print_figure("level_mv", level * 1e3);
    print_figure("offset_sigma_mv", figures.offset_sigma * 1e3);
    print_figure("reach_mv", figures.reach * 1e3);
    print_figure("headroom_mv", figures.headroom * 1e3);
    print_figure("pretrim_mv", std::fabs(figures.pretrim) * 1e3);
    print_figure("operating_mv", std::fabs(figures.operating) * 1e3);
    print_figure("residual_mv", std::fabs(figures.residual) * 1e3);

    // CPU by step, and what is left for the bench itself and the model runs. Every run's
    // own figure goes to ngspice_cpu.txt.
    double cpu = cpu_seconds(), simulated = 0;
    auto costs = simulation_costs();
    write_simulation_costs(corner.dir + "/ngspice_cpu.txt");
    for (const auto& [step, seconds] : cpu_by_step(costs, corner.dir)) {
        size_t draw = step.find("_draw");
        if (draw == std::string::npos) {
            print_figure("cpu_" + step + "_s", seconds);
            simulated += seconds;
        } else {
            print_figure("cpu_" + step.substr(0, draw) + "_s" + step.substr(draw), seconds);
        }
    }
    print_figure("cpu_bench_s", cpu - simulated);
    print_figure("cpu_s", cpu);
    return 0;
}

}  // namespace collevel
