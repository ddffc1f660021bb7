// Model terms that have no neutral value: feedthrough, phase offsets, kickback shifts, sensitivity
#pragma once
#include <array>
#include <complex>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "kick.hpp"
#include "mismatch.hpp"

namespace collevel {

// Slicer input per volt at the transmitter, at f_k = k step for k = 1 to K, and at a
// frequency far below the pattern's for k = 0
struct FrequencyResponse {
    double step = 0;
    std::vector<std::complex<double>> gain;
    std::complex<double> low_gain;
};

// Reads the sweep and the low point written by `wrdata` as frequency, out_re, out_im. Throws
// unless the sweep runs on a uniform grid from one step.
FrequencyResponse read_response(const std::string& sweep, const std::string& low);

// Slicer input to one symbol of unit level at the transmitter (62.5 ps between edge starts,
// 15 ps edges), every 1 ps from `from` seconds after the symbol's first edge starts
std::vector<double> pulse_from_response(const FrequencyResponse& response, double from, int count);

// Largest value a pattern of unit-level symbols reaches at the slicer input: the sum of |h|
// over the cursors of one instant, at the worst instant within half a symbol of the pulse's
// largest magnitude, from 8 symbols before it to 40 after. The pulse is on a 1 ps grid.
double pattern_peak(const std::vector<double>& pulse);

// The model's feedthrough: pattern peak with cal_short asserted over that with it released
double feedthrough_ratio(const std::vector<double>& asserted, const std::vector<double>& released);

// Delays from rising crossings number first to first + count - 1 of the source through 0 V,
// counted from its first, each to the clock's next rising crossing through clock_level.
// Throws when a source edge is missing or has no clock edge before the next.
std::vector<double> edge_delays(const std::vector<double>& t, const std::vector<double>& source,
                                const std::vector<double>& clock, double clock_level, int first, int count);

// Bench clock to the slicers' clock of each phase with its own load, and the same for phase 0
// as the pulse deck loads it, which is the delay the lane places its clock by. Each list holds
// the same edges counted from its source's first.
struct ClockDelays {
    std::array<std::vector<double>, 2> phase;
    std::vector<double> reference;
    int retry = 0;  // 0 when the deck ran as written, else the retry's number
};

double mean_of(const std::vector<double>& values);

// Each phase's instant after the one that the pulse deck's delay assumes, ps: the mean over
// matched edges of its delay less the reference's. Throws on lists of unequal or no length,
// a delay that is not positive, or an offset beyond the model's 31 ps.
std::array<double, 2> clock_offsets_ps(const ClockDelays& delays);

struct StaticTerms {
    double feedthrough = 0;
    std::array<double, 2> feedthrough_peak{};  // pattern peaks, asserted and released, V a V
    ClockDelays clock;
    std::array<double, 2> tau_offset_ps{};
    double cpu = 0;
};

// Feedthrough and clock decks on draw `seed`, in dir/feedthrough and dir/clock
StaticTerms measure_static_terms(const Corner& corner, const SubcircuitLibrary& library, int seed,
                                 double threshold_cm, const std::string& dir);

struct ModelTerms {
    StaticTerms statics;
    KickStage kick;
    double level = 0;  // outer level that placed the kickback cases
    double cpu = 0;    // every run above, the nominal slice's included
};

// The static terms on draw `seed` and the kickback stage on a nominal slice of its own, whose
// outer level comes from a model run on its nominal tables
ModelTerms measure_model_terms(const Corner& corner, const SubcircuitLibrary& library, int seed,
                               double threshold_cm, const PulseResponse& pulse, const LargeSignalCurve& curve,
                               const std::string& dir);

// Outer level f(3 h(tau)) at the model's instant, from a run on one nominal table for every
// slicer, through the front end's large-signal curve f. The kickback shifts are not known
// yet and are written as zero, which leaves tau alone: the model places it before the
// bring-up, from the pulse and the clock offsets.
double outer_level(const Corner& corner, const PulseResponse& pulse, const LargeSignalCurve& curve,
                   const std::vector<double>& table, const StaticTerms& statics, const std::string& dir);

// bench/slicer_resolution.sp's band.txt in volts: the input at which the slicer decides the
// other way given time (trip), the one at which the demux captures the other way (capture),
// their distance (band) and the bisection step. When the demux captured as the slicer
// decided at both ends of the trip's last bracket, capture is the trip and the band zero.
struct ResolutionBand {
    double trip = 0, capture = 0, band = 0, step = 0;
    bool capture_bisected = false;
    int transients = 0;
};

// Throws on a missing file, a line that is missing, repeated or unknown, a value that is not
// a number, or a band that does not match its trip and capture.
ResolutionBand read_resolution_band(const std::string& path);

// The model's sensitivity_v: the band, or the step where the band is below it, in which case
// the figure is an upper bound. Throws unless the step is positive and the band not negative.
struct SensitivityChoice {
    double volts = 0;
    bool bound = false;
};
SensitivityChoice choose_sensitivity(double band, double step);

struct Sensitivity {
    ResolutionBand band;
    SensitivityChoice choice;
    double cpu = 0;
};

// bench/slicer_resolution.sp at the corner in dir, on nominal devices
Sensitivity measure_sensitivity(const Corner& corner, const SubcircuitLibrary& library, const std::string& dir);

// The params.txt line of the sensitivity. Throws unless it is a positive number.
std::string sensitivity_text(const Sensitivity& sensitivity);
void print_sensitivity(const Sensitivity& sensitivity);

// params.txt lines of the terms, each under the deck it comes from
std::string model_terms_text(const ModelTerms& terms);
std::string static_terms_text(const StaticTerms& statics);

void print_static_terms(const StaticTerms& statics, const std::string& suffix = "");
void print_model_terms(const ModelTerms& terms);

// collevel_bench terms: the terms alone, on draw 1
int model_terms_bench();

}  // namespace collevel
