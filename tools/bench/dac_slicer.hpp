// The threshold DAC as the slicer sees it: slicer 0's threshold on its own DAC
#pragma once
#include <string>
#include <vector>

#include "corner.hpp"
#include "mismatch.hpp"
#include "spice.hpp"

namespace collevel {

// One search for slicer 0's threshold with its DAC held at `code`. Every clock is a probe:
// after each decision the input difference moves against it by the probe's step, which
// holds for the first nanosecond while the DAC's output takes on its kickback, then
// shrinks by `ratio` a probe down to `floor`. The threshold is the mean input difference
// of the last `averaged` probes, where the decisions split about evenly. The kickback that
// the DAC's output holds follows the recent decisions, so at ss_hot the probes run in
// cycles of about thirty clocks rather than alternating, and the average spans about one.
struct ThresholdSearch {
    int code = 0;
    double prior = 0;
    int clocks = 48;
    double first_step = 2e-3;
    double ratio = 0.7;
    double floor = 0.5e-3;
    int averaged = 32;
};

// The bench clock's source starts edge k at search_clock_start + k clock periods. The
// input moves in a window after each decision has reached the latch and before the next
// clock samples, the decision is read in the middle of that window and the probe's own
// input before its clock edge.
constexpr double search_clock_start = 20e-12;
constexpr double search_move_from = 117e-12;  // after the edge starts
constexpr double search_move_to = 137e-12;
constexpr double search_read_at = 127e-12;
constexpr double search_level_at = 60e-12;

// Stop time of a search's transient, past its last decision's window
double search_stop(const ThresholdSearch& search);

// Step of every probe. Throws on a schedule that does not shrink or has no floor.
std::vector<double> search_steps(const ThresholdSearch& search);

// Clock, search and input sources, with the slicer's inputs behind `source_ohms` (a value
// or an expression) a side
// at the front end's output common mode
std::string search_stimulus(const ThresholdSearch& search, double input_cm, double vdd, const std::string& source_ohms);

struct ThresholdReading {
    double threshold = 0;
    double density = 0;  // ones among the averaged probes
    double spread = 0;   // standard deviation of the averaged probes' inputs
    double vthp = 0, vthn = 0;  // threshold pins at the end of the run
    std::vector<int> decisions;
};

// Reads a search from its record (time, v(q), v(qb), v(level), v(vthp), v(vthn)). Throws on
// a missing vector, a record that ends early, a decision that has not resolved, or averaged
// probes whose decisions fall outside a quarter to three quarters ones (the threshold lies
// beyond the search or moved faster than it).
ThresholdReading read_threshold_search(const Table& record, const ThresholdSearch& search, double vdd);

// The slicer's threshold at its input against the DAC's output difference, a monotone
// cubic through measured knots. Throws on fewer than three knots, differences that do not
// rise, thresholds that do not rise or a value that is not a number.
struct ThresholdCurve {
    std::vector<double> difference, threshold, slope;
    double at(double difference) const;
};
ThresholdCurve threshold_curve(const std::vector<double>& difference, const std::vector<double>& threshold);

// A DAC transfer (vthp - vthn at every code) as the slicer's threshold. Beyond the knots
// the end slopes hold, over at most 5 % of the knots' span.
std::vector<double> slicer_transfer(const ThresholdCurve& curve, const std::vector<double>& transfer);

// Sets whose range is at most `band` above the smallest of all, by index
std::vector<size_t> sets_near_worst(const std::vector<double>& ranges, double band);

// One device set's search on slicer 0 with its own DAC: seed 0 runs the DAC of nominal
// devices with its held units merged, a draw the whole DAC of that draw. The slicers, their
// latches and the clock buffer are nominal devices in every set.
struct SliceSide {
    double input_cm = 0;     // front end's output common mode, nominal devices
    double threshold_cm = 0; // DAC's output common mode at code 128, for the other slicers
    double vcs = 0;          // the reference's gate line, from the set's own count
};
ThresholdReading run_threshold_search(const Corner& corner, const SubcircuitLibrary& library, int seed,
                                  const ThresholdSearch& search, const SliceSide& side, const std::string& dir);

}  // namespace collevel
