// Slicer threshold as the real DAC output makes it, against ideal threshold sources
#pragma once
#include <map>
#include <string>
#include <vector>

#include "corner.hpp"
#include "mismatch.hpp"
#include "spice.hpp"
#include "trim.hpp"

namespace collevel {

// One slicer at one code, clocked with a pattern of decisions. The slots repeat over the
// clocks: '1' and '0' are data clocks that sit `overdrive` above or below the probe level,
// and 'p' is a probe clock at the probe level itself.
struct KickCase {
    std::string name;
    int code = 0;
    std::string slots;
    int clocks = 0;
    double prior = 0;  // threshold at the slicer input that the search starts from
    double overdrive = 0;
    double first_step = 0;  // step of every probe in the first nanosecond
    double step_ratio = 0;  // each later probe's step against the one before
};

// Share of ones once the probes alternate, each probe counting one half. Throws on a
// slot other than p, 1 and 0, or on no probe.
double slot_density(const std::string& slots);

// Clocks that carry a probe, in order
std::vector<int> probe_clocks(const KickCase& kick);

// The probe level moves against each probe decision by its step, which holds while the
// DAC output settles in the first nanosecond and then shrinks by the case's ratio.
constexpr double probe_hold = 1e-9;
std::vector<double> probe_steps(const KickCase& kick);

// Clock k starts rising at kick_clock_start + k clock periods, and its probe level moves
// in a window that ends well before clock k + 1.
constexpr double kick_clock_start = 25e-12;
constexpr double kick_step_from = 87e-12;  // after the clock starts rising
constexpr double kick_step_to = 107e-12;
constexpr double kick_read_at = 120e-12;  // decisions are read here
constexpr double kick_level_at = 60e-12;  // a probe's own level is read here

// Largest half-width of the bracket that a search may end on
constexpr double kick_bracket_limit = 0.2e-3;

// Times and values of the step source: probe k's step during its window, zero elsewhere
std::vector<std::pair<double, double>> step_points(const KickCase& kick);

// The search's own sources: the step source from its PWL points, the decision read from q
// and qb, and the level that integrates each step against the decision over a window of
// `window` seconds, starting from `prior`
std::string search_level_sources(const std::vector<std::pair<double, double>>& step_points, double window,
                                 double prior, double vdd);

// Clock, input pattern and search sources of the deck, with the slicer's inputs behind
// `source_ohms` a side at the common mode `input_cm`
std::string kick_stimulus(const KickCase& kick, double input_cm, double vdd, double source_ohms);

// The threshold lies between the levels of the last probe that decided 1 and the last
// that decided 0, and is taken at the middle of that bracket.
struct SearchResult {
    double threshold = 0;
    double uncertainty = 0;  // half the bracket
    double density = 0;      // ones over the second half of the clocks
    double vthp = 0, vthn = 0;  // threshold pins at the operating point
    std::vector<int> decisions;
};

// Reads a search from its record (time, v(q), v(qb), v(level), v(vthp), v(vthn)). Throws
// on a missing vector, a record that starts late or ends early, an unresolved decision,
// probes that all decided alike (the threshold beyond the search's reach), a last 0 above
// the last 1 (the threshold moved faster than the search) or a bracket wider than the
// limit.
SearchResult read_search(const Table& record, const KickCase& kick, double vdd);

// The DAC's search starts from the ideal threshold, which is its case's prior.
struct KickRun {
    KickCase kick;
    SearchResult dac, ideal;
    double shift() const { return dac.threshold - ideal.threshold; }
    double uncertainty() const { return dac.uncertainty + ideal.uncertainty; }
};

// Every line of a held code tied to the first line at the same level, as
// SubcircuitLibrary::add_merged takes them for the DAC cell
std::map<std::string, std::string> held_line_ties(int code);

// Each case as the DAC (on a vcs source) drives it and with ideal sources at the DAC's
// operating point, nominal devices, two runs at a time
std::vector<KickRun> measure_kick(const Corner& corner, const SubcircuitLibrary& library,
                                  const std::vector<KickCase>& cases, double vcs, double input_cm,
                                  const std::string& dir);

// Cases for calibration at the zero code and for hi and err at the codes nearest their
// targets, from a threshold table of 256 codes
std::vector<KickCase> kick_cases(const std::vector<double>& table, int zero_code, double level);

// Shift of each role. Mid shares calibration's code and density. Lo is hi mirrored: its
// pins are hi's swapped and it decides 1 where hi decides 0, so on nominal devices its
// shift is minus hi's.
struct KickShifts {
    double cal = 0, lo = 0, hi = 0, err = 0;
};
KickShifts kick_shifts(const std::vector<KickRun>& runs);
double role_shift(const KickShifts& shifts, int slicer);

// The residual gains calibration's shift and each operating error its role's shift
void add_kick_shifts(DrawErrors& errors, const KickShifts& shifts);

// Kickback through the DAC output at calibration and at each role's operating code, on
// nominal devices, from the nominal table, its zero code and the outer level
struct KickStage {
    std::vector<KickRun> runs;
    KickShifts shifts;
    double cpu = 0;
};
KickStage measure_kick_stage(const Corner& corner, const SubcircuitLibrary& library, const std::vector<double>& table,
                             int zero_code, double level, double vcs, double input_cm, const std::string& dir);

void print_kick(const KickStage& stage);

}  // namespace collevel
