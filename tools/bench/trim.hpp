// Offset calibration on mismatch draws 1 to 4
#pragma once
#include <array>
#include <map>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "spice.hpp"

namespace collevel {

// One set of slicer threshold bisections. Each slicer's threshold pair is held at its
// pins' voltages and the input difference is searched from low to high.
struct TripSet {
    std::string name;
    std::vector<double> vthp, vthn;
    std::vector<double> low, high;
    int steps = 0;  // 0 takes the step count of the call

    // Each slicer's expected trip, and how far the trip may lie from it. A step whose midpoint
    // lies beyond that band is taken as decided towards the band without a transient. The
    // expectation is added to the same slicer's trip in the set named by `guess_after`
    // when one is named. No guess: every step is simulated (but see measure_trips_alone,
    // which gives a band without guesses slicer 0's own trips).
    std::vector<double> guess;
    double spread = 0;
    std::string guess_after;
};

// ngspice control lines that bisect every set in turn for slicer i alone, each with its own
// step count and guesses. The deck holds sources Vip<i>, Vin<i>, Vthp<i>, Vthn<i> and slicer
// outputs outp<i>, outn<i>. Every boundary of the last bracket that was taken without a
// transient is probed at the end, and when a probe contradicts it the set is bisected again
// with every step simulated. The trip is then the one that the search without a guess would
// find. Each set echoes `probes <set> <i> <transients>`.
std::string slicer_search_control(const std::vector<TripSet>& sets, int slicer, double input_cm, int steps);

// Transients that the searches of a log ran, from its probes lines
int probe_count(const std::string& log);

// Trip points from `trip <set> <slicer> <volts>` lines. Throws when a set misses a
// slicer or a trip lies within one final step of its search window's ends.
std::map<std::string, std::vector<double>> read_trips(const std::string& log, const std::vector<TripSet>& sets,
                                                      int steps);

// Front end's output offset (vop - von) with its inputs at rest, with cal_short
// asserted and released, and the output common mode in operation.
struct FrontEnd {
    double offset_cal = 0;
    double offset_run = 0;
    double output_cm = 0;
};
FrontEnd read_front_end(const std::string& log);

// The zero codes and final codes of the logic, from the model's model.txt and codes.txt.
// Throws with the state's name when bring-up ended anywhere but TRACK.
struct LogicCodes {
    std::array<int, slicers> zero{};
    std::array<int, slicers> final{};
    double tau = 0;
    int boost = 0;  // the CTLE boost setting on the logic's boost output
};
LogicCodes read_logic_codes(const std::string& model_text, const std::string& codes_text);

// Search window of a referral point: gains of 0.7 to 1.3 and offsets up to 120 mV
std::array<double, 2> referral_window(double difference);

// Index of the code whose threshold is nearest 0 V
int nearest_zero_code(const std::vector<double>& threshold_of_code);

// Signal-referred target of slicer i at its operating code: lo -2L/3, mid 0, hi +2L/3, err +L
double operating_target(int slicer, double level);

// Per-slicer errors of one draw, signal referred, volts
struct DrawErrors {
    std::vector<double> pretrim, residual, operating;
    std::vector<double> reach;  // smaller span of the slicer's own table about the nominal zero code
};

struct TrimFigures {
    double pretrim = 0, residual = 0, operating = 0;  // largest magnitude over every slicer
    std::vector<double> draw_pretrim, draw_residual, draw_operating;
    double offset_sigma = 0;  // rms of every pretrim error
    double reach = 0;         // smallest reach of every slicer
    double headroom = 0;      // 0.95 reach - (level + 4 sigma)
};

// Throws on no draws, unequal slicer counts or a value that is not a number.
TrimFigures trim_figures(const std::vector<DrawErrors>& draws, double level);

// CPU seconds of the bench's ngspice runs by step, from each run's folder under the
// corner's folder: nominal, pulse, curve, terms and kick once, and front_end, bank,
// referral and trips summed over the draws and for each draw (bank_draw1 and so on).
// Throws on a run outside the corner's folder or outside every step.
std::map<std::string, double> cpu_by_step(const std::vector<SimulationCost>& costs, const std::string& corner_dir);

int trim_bench();

// The trim bench's kickback stage alone, on its nominal slice
int kick_bench();

}  // namespace collevel
