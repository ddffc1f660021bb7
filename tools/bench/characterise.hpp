// Block characterisation at a corner, shared by the command benches
#pragma once
#include <array>
#include <string>
#include <vector>

#include "corner.hpp"
#include "mismatch.hpp"

namespace collevel {

constexpr double symbol_period = 62.5e-12;
constexpr double clock_period = 125e-12;
constexpr double clock_ramp = 15e-12;  // bench clock edges in lane_bench.sp
constexpr int slicers = 8;

std::string number(double value);

// Runs dir/name.sp with each entry of tries in turn until one solves: "" as written, an
// rshunt=... entry in place of the deck's rshunt=1e9, any other as an .options line. Each
// failed try keeps its log as name_tryK.log. Returns the index of the try that solved.
int run_deck_with_tries(const std::string& dir, const std::string& name, const std::string& deck,
                        const std::vector<std::string>& tries);
std::string tx_sources(const std::vector<int>& slots);

// Slicer threshold at its input against vthp - vthn
struct SlicerReferral {
    std::vector<double> dac_difference;
    std::vector<double> input_threshold;
    double at(double difference) const;
};

// DAC lines from the logic at the given codes, each through 100 ohm like a driver's output,
// on the slice's nets dac<i>_<line>
std::string code_sources(const std::array<int, slicers>& codes, double vdd);
std::string slice_line_prefix(int dac);

// The CTLE's boost setting that the logic resets to (BOOST_PRODUCT in rx_registers.sv). The
// pulse, the front end's curve and the lane are measured at it.
constexpr int product_boost = 1;

// boost1 and boost0 from the logic, through 100 ohm like the codes
std::string boost_sources(int boost, double vdd);

// Termination, bias and CTLE as rx_top places them, on nets vip, vin, vcm, vop, von,
// vbn_ctle and vbn_dac, with the boost pins driven at `boost`
std::string front_end_lines(const std::string& inp, const std::string& inn, const std::string& iref,
                            const std::string& supply, int boost, double vdd);

// Pieces that the plain decks in bench/ include from their run folder
struct BenchTiming {
    double tx_start = 0;     // first symbol at the transmitter
    double clock_delay = 0;  // bench clock phase 0's first rising edge starts here
    double rst_release = 0;  // rst falls here
    double stop = 0;
};

void write_corner_piece(const Corner& corner, double wirescale, const std::string& dir);
void write_timing_piece(const BenchTiming& timing, const std::string& dir);

// Pulse response of channel, termination and loaded CTLE, and the clock buffer's delay
struct PulseResponse {
    std::vector<double> volts;  // per unit level, 1 ps steps, t = 0 at the symbol's start
    double clock_delay = 0;     // bench clock edge to the slicers' clock at vdd/2
    double output_cm = 0;
};

PulseResponse characterise_pulse(const Corner& corner, double threshold_cm);

// Threshold (vthp - vthn) of the pulse deck's slicers, beyond every outer level
constexpr double pulse_threshold = 0.3;

// Largest change of any slicer output between the window after `first` and the one after
// `second`, each `span` long. The pulse deck needs none: a decision that follows the pulse
// leaves its kickback in the difference.
double decision_change(const std::vector<double>& t, const std::vector<std::vector<double>>& outputs,
                       double first, double second, double span);

// Slicer aperture: from the slicer's clock edge at vdd/2 to the input instant it decides
double characterise_aperture(const Corner& corner, double input_cm, double threshold_cm);

// Link model on the measured blocks: rx_logic brings the lane up and gives its codes
struct ModelResult {
    std::array<int, slicers> codes{};
    double tau = 0;          // sampling instant after a symbol's start at the transmitter
    double eye_mid = 0;      // middle eye at tau, from the model
    int boost = product_boost;
};

// Model terms beyond the pulse and the DAC table

constexpr double supply_step = 0.02;  // VDD - 20 mV and VDD + 20 mV

// Resistance of the package's supply and return together (Rpkg_vdd + Rpkg_vss), read from
// the text of lane_bench.sp. The on-die supply droops across both.
double package_resistance(const std::string& bench_deck);

// The demux's load on ck0 as rx_top's dummy copies it onto ck1, on vdd_die and vss_die
std::string demux_clock_load(const std::string& clock);

// A deck that includes lane_bench.sp with each block's ground pin moved from 0 to vss_die,
// the package return. Every block line names its pins as "vdd_die 0".
std::string on_package_return(const std::string& deck);

// f: slicer input against its linear prediction, from a DC sweep of the source's
// differential. The prediction is the sweep times the small-signal gain at 0 V, and the
// output at 0 V is taken off, so the curve passes through the origin.
struct LargeSignalCurve {
    std::vector<double> x, y;
    double gain = 0;
};
LargeSignalCurve large_signal_curve(const std::vector<double>& input, const std::vector<double>& output);

// The curve at x, linear between its points. Throws outside the curve or on an empty one.
double curve_value(const LargeSignalCurve& curve, double x);

// ctle_curve.csv as the model reads it
std::string curve_text(const std::string& corner, const LargeSignalCurve& curve);

// Time constant of a settling step from (t(86.5 %) - t(63.2 %)), so a fixed delay drops out.
// Throws unless the record runs on for three time constants after the 86.5 % point.
// The final value is the last sample, and the start is the value at step_time.
double step_time_constant(const std::vector<double>& t, const std::vector<double>& y, double step_time);

// Mean of (ones - zeros) / 2 over matching samples
double kick_amplitude(const std::vector<double>& ones, const std::vector<double>& zeros);

// Mean current of the slice over the last `span` of a record: the supply source's current
// (negative when it delivers, as ngspice gives it) less the decap's branch current, so the
// package's LC ring drops out
double slice_current(const std::vector<double>& t, const std::vector<double>& supply,
                     const std::vector<double>& decap, double span);

// (plus - minus) / (2 step)
double supply_slope(double minus, double plus, double step);

// The nominal table plus a supply shift measured at a few codes (0 first, 255 last,
// rising) and interpolated linearly between them
std::vector<double> shifted_table(const std::vector<double>& nominal, const std::vector<int>& codes,
                                  const std::vector<double>& shift);

// Front end at three supplies: the curve at VDD, the small-signal gain and output common
// mode at VDD - 20 mV, VDD and VDD + 20 mV (index 0, 1, 2), and its supply current at VDD
struct FrontEndSupply {
    LargeSignalCurve curve;
    std::array<double, 3> gain{}, output_cm{};
    double current = 0;
};
FrontEndSupply characterise_front_end(const Corner& corner);

// DAC difference (vthp - vthn) at a few codes and three supplies, from one DC sweep of the
// supply a code, with the DAC and reference currents at VDD
struct DacSupply {
    std::vector<int> codes;
    std::vector<std::array<double, 3>> difference;
    std::array<double, 3> common_mode{};  // at code 128
    double dac_current = 0, reference_current = 0;
};
DacSupply characterise_dac_supply(const Corner& corner, const std::vector<int>& codes);

// DAC output time constant for a step of code 64 to 192 with its slicer load
double characterise_dac_pole(const Corner& corner);

// The bench clock as if it had run before t = 0. Phase 0 is low and phase 1 high for the
// first 20 ps, and the pads start at the clock's mean (0 V) in the operating point, so the
// AC-coupled input of every buffer starts near its running bias. From the operating point
// of a stopped clock that bias takes about 1 ns to settle, and ck0's delay with it (26.4 to
// 28.3 ps at tt).
constexpr double running_clock_delay = -105e-12;
std::string running_clock_pads(const std::vector<std::string>& pads);

// Clocked slice front: kick of phase 0's four slicers on phase 1's instant, the clock
// buffer delay at the three supplies and the slice's own supply current at VDD (without
// the decap's)
struct ClockedFront {
    double kick = 0;
    std::array<double, 3> clock_delay{};
    double current = 0;
};
ClockedFront characterise_kick(const Corner& corner, const SubcircuitLibrary& library, double threshold_cm);

// Input-referred slicer offset at a zero DAC difference at VDD - 20 mV and VDD + 20 mV,
// each with the common modes given for that supply
std::array<double, 2> characterise_slicer_supply(const Corner& corner, const std::array<double, 2>& input_cm,
                                                  const std::array<double, 2>& threshold_cm);

// The model with a table and an offset for each slicer, run in dir. A bring-up that
// stops short of TRACK still returns its outputs, so the caller can name the state.
struct ModelRun {
    std::string model_text;
    std::string codes_text;
};

// `terms` holds the params.txt lines of the measured terms (model_terms.hpp).
ModelRun run_model_per_slicer(const Corner& corner, const PulseResponse& pulse, const LargeSignalCurve& curve,
                              const std::vector<std::vector<double>>& threshold_of_code,
                              const std::array<double, slicers>& offsets, const std::string& terms,
                              const std::string& dir);

// The lane on a mismatch draw

// Mean of (vthp + vthn) / 2 at code 128 over a bank of DACs, indexed [dac][code]
double threshold_common_mode(const std::vector<std::vector<double>>& vthp,
                             const std::vector<std::vector<double>>& vthn);

// Thresholds of lo, mid and hi on each phase (slicers 0 to 2 and 4 to 6) from each
// slicer's own table at its code, less the front end's offset in operation
std::array<std::array<double, 3>, 2> phase_thresholds(const std::vector<std::vector<double>>& tables,
                                                      const std::array<int, slicers>& codes, double offset);

// The slice deck with every instance flattened and draw `seed` written on its
// transistors. Throws unless the deck places rx_top as xrx.
std::string slice_piece(const SubcircuitLibrary& library, const std::string& slice_deck, int seed,
                        const std::string& title);

}  // namespace collevel
