// Block characterisation at a corner, shared by the command benches
#pragma once
#include <array>
#include <string>
#include <vector>

#include "corner.hpp"

namespace collevel {

constexpr double symbol_period = 62.5e-12;
constexpr double clock_period = 125e-12;
constexpr double clock_ramp = 15e-12;  // bench clock edges in lane_bench.sp
constexpr int slicers = 8;

std::string number(double value);
std::string tx_sources(const std::vector<int>& slots);

// DAC transfer at the DAC's pins
struct DacTransfer {
    std::vector<double> difference;  // vthp - vthn for codes 0..255
    double common_mode = 0;          // at code 128
};

// Slicer threshold at its input against vthp - vthn
struct SlicerReferral {
    std::vector<double> dac_difference;
    std::vector<double> input_threshold;
    double at(double difference) const;
};

// Codes from the logic reach the DAC pins through 100 ohm, like a driver's output.
std::string code_sources(const std::array<int, slicers>& codes, double vdd);

// DAC transfer of slicer 0 on nominal devices
DacTransfer characterise_dac(const Corner& corner);

// Slicer referral: bisection on the input difference at seven DAC differences
SlicerReferral characterise_slicer(const Corner& corner, double input_cm, double threshold_cm);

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

// Slicer aperture: from the slicer's clock edge at vdd/2 to the input instant it decides
double characterise_aperture(const Corner& corner, double input_cm, double threshold_cm);

// Link model on the measured blocks: rx_logic brings the lane up and gives its codes
struct ModelResult {
    std::array<int, slicers> codes{};
    double tau = 0;          // sampling instant after a symbol's start at the transmitter
    double eye_mid = 0;      // middle eye at tau, from the model
};

ModelResult run_model(const Corner& corner, const PulseResponse& pulse, const std::vector<double>& threshold_of_code);

// The model with a table and an offset for each slicer, run in dir. A bring-up that
// stops short of TRACK still returns its outputs, so the caller can name the state.
struct ModelRun {
    std::string model_text;
    std::string codes_text;
};

ModelRun run_model_per_slicer(const Corner& corner, const PulseResponse& pulse,
                              const std::vector<std::vector<double>>& threshold_of_code,
                              const std::array<double, slicers>& offsets, const std::string& dir);

}  // namespace collevel
