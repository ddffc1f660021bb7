// Model terms that have no neutral value: feedthrough, phase offsets, kickback shifts, sensitivity
#include "model_terms.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>

#include "draw.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "spice.hpp"
#include "trim.hpp"

namespace collevel {

namespace {

constexpr double edge_time = 15e-12;
constexpr int cursors_before = 8;
constexpr int cursors_after = 40;

// Both sweeps of the feedthrough deck: 200 MHz steps to 80 GHz, so the pulse repeats every
// 5 ns, past the 4 ns that the pattern peak reads, and the symbol's spectrum is 40 dB down
// at the top. At tt the ratio moved by 3e-5 of itself against 50 MHz steps.
constexpr double sweep_step = 200e6;
constexpr int sweep_points = 400;
constexpr double low_frequency = 1e6;

void print(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

double sinc(double x) { return x == 0 ? 1.0 : std::sin(M_PI * x) / (M_PI * x); }

// Spectrum of one unit-level symbol whose first edge starts at t = 0
std::complex<double> symbol_spectrum(double f) {
    double width = symbol_period * sinc(f * symbol_period) * sinc(f * edge_time);
    return width * std::polar(1.0, -M_PI * f * (symbol_period + edge_time));
}

std::string response_vectors(const std::string& name) {
    return "let out_re = real(v(vop) - v(von))\nlet out_im = imag(v(vop) - v(von))\nwrdata " + name +
           " out_re out_im\n";
}

// The slice's blocks on the draw, named as in rx_top, and the clock blocks with them
Draw clock_draw(int seed) {
    Draw draw = slice_draw(seed, slicers);
    for (const char* block : {"xck0", "xck1", "xt2b0", "xt2b1", "xdmx"}) draw.alias[block] = std::string("xrx.") + block;
    draw.alias["xdummy"] = "xrx";
    return draw;
}

std::string front_end_wires() {
    std::string text;
    for (const char* net : {"vip", "vin", "vcm", "vop", "von", "vbn_ctle", "vbn_dac"})
        text += std::string("Cw") + net + " " + net + " 0 {wire*wirescale}\n";
    return text;
}

std::string bench_pieces(const Corner& corner, const BenchTiming& timing, const std::string& title,
                         const std::string& dir) {
    write_timing_piece(timing, dir);
    std::string deck = "* " + title + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    deck += ".include \"timing.sp\"\n.include \"" + corner.root + "/bench/lane_bench.sp\"\n";
    deck += ".options rshunt=1e9\n";
    deck += front_end_lines("padp", "padn", "irefpad", "vdd_die", product_boost, corner.vdd);
    deck += ".nodeset v(xbias.a)=0.2 v(xbias.p)=0.32\n";
    deck += "Xdecap vdd_die 0 decap\n";
    return deck + front_end_wires();
}

}  // namespace

FrequencyResponse read_response(const std::string& sweep, const std::string& low) {
    Table table = read_wrdata(sweep);
    Table point = read_wrdata(low, 1);
    for (const Table* t : {&table, &point})
        for (const char* name : {"frequency", "out_re", "out_im"})
            if (!t->has(name)) throw std::runtime_error(std::string("the AC response has no ") + name);

    FrequencyResponse response;
    const auto& f = table.column("frequency");
    response.step = f.front();
    if (!(response.step > 0)) throw std::runtime_error("the AC sweep does not start above 0 Hz");
    for (size_t k = 0; k < f.size(); ++k) {
        if (std::fabs(f[k] - (k + 1) * response.step) > 1e-6 * response.step)
            throw std::runtime_error("the AC sweep is not on a uniform grid from its first step");
        std::complex<double> gain(table.column("out_re")[k], table.column("out_im")[k]);
        if (!std::isfinite(gain.real()) || !std::isfinite(gain.imag()))
            throw std::runtime_error("the AC response holds a value that is not a number");
        response.gain.push_back(gain);
    }
    if (point.column("frequency").front() >= response.step)
        throw std::runtime_error("the low point of the AC response lies on the sweep");
    response.low_gain = {point.column("out_re").front(), point.column("out_im").front()};
    if (!std::isfinite(response.low_gain.real()) || !std::isfinite(response.low_gain.imag()))
        throw std::runtime_error("the low point of the AC response is not a number");
    return response;
}

std::vector<double> pulse_from_response(const FrequencyResponse& response, double from, int count) {
    if (response.gain.empty() || !(response.step > 0) || count < 1)
        throw std::runtime_error("no AC response to make a pulse from");

    // The sweep stops short of the AC coupling's corner, so the low point stands in at 0 Hz.
    std::vector<std::complex<double>> weighted;
    for (size_t k = 0; k < response.gain.size(); ++k)
        weighted.push_back(response.gain[k] * symbol_spectrum((k + 1) * response.step));
    std::vector<double> pulse;
    for (int i = 0; i < count; ++i) {
        double t = from + i * 1e-12;
        double sum = 0.5 * response.low_gain.real() * symbol_period;
        for (size_t k = 0; k < weighted.size(); ++k)
            sum += (weighted[k] * std::polar(1.0, 2 * M_PI * (k + 1) * response.step * t)).real();
        pulse.push_back(2 * response.step * sum);
    }
    return pulse;
}

double pattern_peak(const std::vector<double>& pulse) {
    if (pulse.empty()) throw std::runtime_error("no pulse to take a pattern peak of");
    for (double v : pulse)
        if (!std::isfinite(v)) throw std::runtime_error("the pulse holds a value that is not a number");
    size_t peak = 0;
    for (size_t i = 1; i < pulse.size(); ++i)
        if (std::fabs(pulse[i]) > std::fabs(pulse[peak])) peak = i;
    if (pulse[peak] == 0) throw std::runtime_error("the pulse is zero");

    const double symbol_ps = symbol_period * 1e12;
    const double half = 0.5 * symbol_ps;
    if (peak - half - cursors_before * symbol_ps < 0 || peak + half + cursors_after * symbol_ps > pulse.size() - 1)
        throw std::runtime_error("the pulse does not hold its cursors around its peak");
    std::vector<double> t(pulse.size());
    for (size_t i = 0; i < t.size(); ++i) t[i] = double(i);

    double largest = 0;
    for (double shift = -half; shift < half; shift += 1) {
        double sum = 0;
        for (int n = -cursors_before; n <= cursors_after; ++n)
            sum += std::fabs(sample_at(t, pulse, peak + shift + n * symbol_ps));
        largest = std::max(largest, sum);
    }
    return largest;
}

double feedthrough_ratio(const std::vector<double>& asserted, const std::vector<double>& released) {
    double reached = pattern_peak(released);
    if (!(reached > 0)) throw std::runtime_error("no signal reaches the slicers with cal_short released");
    double ratio = pattern_peak(asserted) / reached;
    if (!std::isfinite(ratio) || ratio > 1) throw std::runtime_error("the feedthrough ratio is out of range");
    return ratio;
}

std::vector<double> edge_delays(const std::vector<double>& t, const std::vector<double>& source,
                                const std::vector<double>& clock, double clock_level, int first, int count) {
    if (t.size() != source.size() || t.size() != clock.size())
        throw std::runtime_error("a clock and its source differ in length from time");
    if (first < 0 || count < 1) throw std::runtime_error("no clock edges asked for");
    auto sources = rising_crossings(t, source, 0.0);
    auto clocks = rising_crossings(t, clock, clock_level);
    if ((int)sources.size() < first + count)
        throw std::runtime_error("the source has " + std::to_string(sources.size()) + " rising edges, fewer than " +
                                 std::to_string(first + count));
    std::vector<double> delays;
    for (int k = first; k < first + count; ++k) {
        auto after = std::upper_bound(clocks.begin(), clocks.end(), sources[k]);
        double limit = k + 1 < (int)sources.size() ? sources[k + 1] : t.back();
        if (after == clocks.end() || *after > limit)
            throw std::runtime_error("source edge " + std::to_string(k) + " has no clock edge before the next");
        delays.push_back(*after - sources[k]);
    }
    return delays;
}

double mean_of(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no values to average");
    double sum = 0;
    for (double v : values) sum += v;
    return sum / values.size();
}

std::array<double, 2> clock_offsets_ps(const ClockDelays& delays) {
    std::array<double, 2> offsets{};
    for (int phase = 0; phase < 2; ++phase) {
        const auto& own = delays.phase[phase];
        if (own.empty() || own.size() != delays.reference.size())
            throw std::runtime_error("phase " + std::to_string(phase) + " and the reference have unequal edge lists");
        std::vector<double> differences;
        for (size_t k = 0; k < own.size(); ++k) {
            if (!(own[k] > 0) || !(delays.reference[k] > 0) || !std::isfinite(own[k]) ||
                !std::isfinite(delays.reference[k]))
                throw std::runtime_error("a clock delay is not a positive number");
            differences.push_back(own[k] - delays.reference[k]);
        }
        offsets[phase] = mean_of(differences) * 1e12;
        if (std::fabs(offsets[phase]) > 31)
            throw std::runtime_error("phase " + std::to_string(phase) + "'s clock sits " + number(offsets[phase]) +
                                     " ps from the pulse deck's, beyond the model's reach");
    }
    return offsets;
}

namespace {

// The isolation's feedthrough from two AC runs, cal_short released and asserted. We take the
// ratio of pattern peaks rather than of gains at one frequency, because the two paths differ
// in shape (at tt the ratio is flat near -104 dB to 4 GHz and 13 dB lower at 32 GHz), and
// calibration sees the whole pattern through channel and CTLE at the sampling instants. The
// model scales the released pattern by this ratio, so its largest input during calibration
// equals the transistors'. AC is used because the asserted response lies over 100 dB down,
// below what a transient resolves.
std::array<double, 3> measure_feedthrough(const Corner& corner, const SubcircuitLibrary& library, int seed,
                                          double threshold_cm, const std::string& dir) {
    BenchTiming timing;
    timing.clock_delay = 20e-12;
    timing.rst_release = 0.2e-9;
    timing.stop = 1e-9;
    write_text(dir + "/tx.sp", "* transmitter, 1 V differential for AC\nVtxp txp 0 dc 0 ac 0.5\nVtxn txn 0 dc 0 ac 0.5 180\n");
    std::string deck = bench_pieces(corner, timing,
                                    "collevel-rx isolation feedthrough, " + draw_name(seed) + ", at " + corner.name, dir);

    // Eight slicers load the CTLE as in the ctle deck: one phase evaluating, one in reset.
    deck += "Vclkhigh clkhigh 0 {vdd}\n";
    deck += "Vthh vthh 0 " + number(threshold_cm + 0.15) + "\nVthl vthl 0 " + number(threshold_cm - 0.15) + "\n";
    for (int i = 0; i < slicers; ++i) {
        std::string s = std::to_string(i);
        std::string thresholds = i % 4 < 2 ? " vthh vthl " : " vthl vthh ";
        deck += "Xsl" + s + " vop von" + thresholds + (i < 4 ? "clkhigh" : "0") + " sp" + s + " sn" + s +
                " vdd_die 0 slicer\n";
        deck += "Cwsp" + s + " sp" + s + " 0 {wire*wirescale}\nCwsn" + s + " sn" + s + " 0 {wire*wirescale}\n";
    }

    std::string low = "ac lin 1 " + number(low_frequency) + " " + number(low_frequency) + "\n";
    std::string sweep = "ac lin " + std::to_string(sweep_points) + " " + number(sweep_step) + " " +
                        number(sweep_points * sweep_step) + "\n";
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n";
    deck += low + response_vectors("released_low.txt") + sweep + response_vectors("released.txt");
    deck += "alter vcal dc = " + number(corner.vdd) + "\n";
    deck += low + response_vectors("asserted_low.txt") + sweep + response_vectors("asserted.txt");
    deck += "echo analysis_done\n.endc\n.end\n";
    write_text(dir + "/feedthrough.sp", flatten_deck(library, on_package_return(deck), slice_draw(seed, slicers)));
    run_ngspice(dir, "feedthrough.sp", "feedthrough.log");

    // From half a nanosecond before the symbol to 3.5 ns after, past the channel and the tail
    const double from = -0.5e-9;
    const int count = 4000;
    auto released = pulse_from_response(read_response(dir + "/released.txt", dir + "/released_low.txt"), from, count);
    auto asserted = pulse_from_response(read_response(dir + "/asserted.txt", dir + "/asserted_low.txt"), from, count);
    std::string text = "# t_s,released_V,asserted_V: slicer input to one unit-level symbol at the transmitter\n";
    for (int i = 0; i < count; ++i)
        text += number(from + i * 1e-12) + "," + number(released[i]) + "," + number(asserted[i]) + "\n";
    write_text(dir + "/pulses.csv", text);
    return {feedthrough_ratio(asserted, released), pattern_peak(asserted), pattern_peak(released)};
}

// Each phase's clock as rx_top loads it: ck0 drives four slicers and the demux, ck1 four
// slicers and the dummy that copies the demux's clock load. The slicers decide the PRBS at a
// zero threshold difference, so the latches, decoders and demux switch as in the lane. A
// third buffer on its own copy of the bench clock is loaded as the pulse deck loads ck0, on
// nominal devices, and gives the delay by which the lane places its clock.
ClockDelays measure_clock_delays(const Corner& corner, const SubcircuitLibrary& library, int seed,
                                 double threshold_cm, const std::string& dir) {
    SubcircuitLibrary cells = library;
    if (!cells.has("demux14")) cells.add_file(corner.root + "/cells/demux14.sp");
    cells.add_text(".subckt clock_dummy ck1 vdd_die vss_die\n" + demux_clock_load("ck1") + ".ends clock_dummy\n",
                   "rx_top's phase 1 clock dummy");
    for (const char* cell : {"ckbuf", "slicer", "srlatch", "t2b", "tspc_dff", "div2", "demux14"})
        if (!cells.has(cell)) throw std::runtime_error(std::string("the clock deck needs ") + cell + " in the netlist");

    // rst falls at 0.2 ns, and the fourth and fifth edges of each phase are measured. The
    // clock runs from before t = 0 with its pads at the mean, so the buffers' input bias
    // starts near its running value and those edges lie within 0.05 ps of their settled
    // delays at tt.
    BenchTiming timing;
    timing.clock_delay = running_clock_delay;
    timing.rst_release = 0.2e-9;
    timing.stop = 0.65e-9;
    const int first_edge = 3, edges = 2;
    std::vector<int> pattern = prbs::pam4_symbols(prbs::pam4_period);
    std::vector<int> levels(std::lround(timing.stop / symbol_period) + 2);
    for (size_t k = 0; k < levels.size(); ++k) levels[k] = pattern[k % pattern.size()];
    write_text(dir + "/tx.sp", tx_sources(levels));
    std::string deck = bench_pieces(corner, timing,
                                    "collevel-rx clock delay of each phase, " + draw_name(seed) + ", at " + corner.name, dir);

    deck += "Vth vth 0 " + number(threshold_cm) + "\n";
    deck += running_clock_pads({"ckpad", "cknpad", "ckrpad"});
    deck += "Xck0 ckpad ck0 vdd_die 0 ckbuf\nXck1 cknpad ck1 vdd_die 0 ckbuf\n";
    for (int i = 0; i < slicers; ++i) {
        std::string s = std::to_string(i);
        deck += "Xsl" + s + " vop von vth vth " + (i < 4 ? "ck0" : "ck1") + " sp" + s + " sn" + s + " vdd_die 0 slicer\n";
        deck += "Xsr" + s + " sn" + s + " sp" + s + " t" + s + " tb" + s + " vdd_die 0 srlatch\n";
    }
    deck += "Xt2b0 t0 t1 t2 msb0 lsb0 vdd_die 0 t2b\nXt2b1 t4 t5 t6 msb1 lsb1 vdd_die 0 t2b\n";
    std::string outputs;
    for (int b = 23; b >= 0; --b) outputs += " dout" + std::to_string(b);
    deck += "Xdmx t3 msb0 lsb0 t7 msb1 lsb1 ck0 rst" + outputs + " clk2g clk1g vdd_die 0 demux14\n";
    deck += "Xdummy ck1 vdd_die 0 clock_dummy\n";
    std::vector<std::string> wired = {"ck0", "ck1", "msb0", "lsb0", "msb1", "lsb1"};
    for (int i = 0; i < slicers; ++i)
        for (const char* net : {"sp", "sn", "t", "tb"}) wired.push_back(net + std::to_string(i));
    for (const auto& net : wired) deck += "Cw" + net + " " + net + " 0 {wire*wirescale}\n";
    deck += "* the logic's input load, as in the lane\n";
    for (int b = 0; b < 24; ++b) deck += "Cdout" + std::to_string(b) + " dout" + std::to_string(b) + " 0 0.5f\n";
    deck += "Cclk2g clk2g 0 2f\nCclk1g clk1g 0 2f\n";

    // Reference phase, flattened on nominal devices before the draw reaches the deck. Its
    // thresholds part after the operating point, as in the pulse deck. The two slicers on
    // each threshold order see the same nets, so each pair runs as one instance.
    deck += "* pulse deck's phase 0 on its own copy of the bench clock\n";
    deck += "Vckr ckrsrc 0 PULSE(-0.2 0.2 {clock_delay} 15p 15p 47.5p 125p)\nRckr ckrsrc ckrpad 50\n";
    deck += "Cckr ckrpad 0 {150f*cscale}\n";
    auto parting = [&](double sign) {
        return "PWL(0 " + number(threshold_cm) + " 0.05n " + number(threshold_cm) + " 0.15n " +
               number(threshold_cm + sign * 0.5 * pulse_threshold) + ")";
    };
    deck += "Vthhr vthhr 0 " + parting(1) + "\nVthlr vthlr 0 " + parting(-1) + "\n";
    std::string reference = "Xckr ckrpad ckr vdd_die 0 ckbuf\n";
    for (int i : {0, 2}) {
        std::string s = std::to_string(i);
        std::string thresholds = i < 2 ? " vthhr vthlr " : " vthlr vthhr ";
        reference += "Xslr" + s + " vop von" + thresholds + "ckr spr" + s + " snr" + s + " vdd_die 0 slicer m=2\n";
        reference += "Xsrr" + s + " snr" + s + " spr" + s + " tr" + s + " tbr" + s + " vdd_die 0 srlatch m=2\n";
    }
    deck += flatten_deck(cells, on_package_return(reference), Draw{}) + demux_clock_load("ckr");

    deck += ".tran 1p {stop} 0 2p\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n";
    deck += "wrdata clock.txt v(ckpsrc) v(cknsrc) v(ckrsrc) v(ck0) v(ck1) v(ckr) v(vss_die)\n";
    deck += "echo analysis_done\n.endc\n.end\n";
    // At some corners the operating point of the whole deck fails with every stepping
    // method (ss_hot and ff_hot on draw 1, ss_cold to ff_hot on nominal devices), so a
    // failed run is tried again with firmer shunts and looser absolute tolerances. The
    // figures of a run that needs no retry are unchanged.
    std::string text = flatten_deck(cells, on_package_return(deck), clock_draw(seed));
    if (text.find(".options rshunt=1e9\n") == std::string::npos)
        throw std::runtime_error("the clock deck has no shunt option to retry with");
    int retried = run_deck_with_tries(dir, "clock", text,
                                      {"", "rshunt=1e8 abstol=1e-10 vntol=1e-5", "rshunt=1e7 abstol=1e-10 vntol=1e-5",
                                       "rshunt=1e8 abstol=1e-10 vntol=1e-4"});

    // Each phase is set against the reference edge for edge, both counted from their own
    // source's first edge.
    Table table = read_wrdata(dir + "/clock.txt");
    const auto& t = table.column("time");
    const auto& ground = table.column("v(vss_die)");
    auto delay = [&](const char* source, const char* clock) {
        const auto& v = table.column(clock);
        std::vector<double> on_die(t.size());
        for (size_t i = 0; i < t.size(); ++i) on_die[i] = v[i] - ground[i];
        return edge_delays(t, table.column(source), on_die, corner.vdd / 2, first_edge, edges);
    };
    ClockDelays delays;
    delays.retry = retried;
    delays.phase[0] = delay("v(ckpsrc)", "v(ck0)");
    delays.phase[1] = delay("v(cknsrc)", "v(ck1)");
    delays.reference = delay("v(ckrsrc)", "v(ckr)");
    return delays;
}

}  // namespace

StaticTerms measure_static_terms(const Corner& corner, const SubcircuitLibrary& library, int seed,
                                 double threshold_cm, const std::string& dir) {
    StaticTerms statics;
    double before = cpu_seconds();
    auto feed = measure_feedthrough(corner, library, seed, threshold_cm, make_folder(dir, "feedthrough"));
    statics.feedthrough = feed[0];
    statics.feedthrough_peak = {feed[1], feed[2]};
    statics.clock = measure_clock_delays(corner, library, seed, threshold_cm, make_folder(dir, "clock"));
    statics.tau_offset_ps = clock_offsets_ps(statics.clock);
    statics.cpu = cpu_seconds() - before;
    return statics;
}

double outer_level(const Corner& corner, const PulseResponse& pulse, const LargeSignalCurve& curve,
                   const std::vector<double>& table, const StaticTerms& statics, const std::string& dir) {
    std::string terms = static_terms_text(statics);
    terms += "# kickback shifts not measured yet: this run gives tau, which they do not move\n";
    for (const char* role : {"cal", "lo", "mid", "hi", "err"}) terms += std::string("kick_shift_") + role + "_v = 0\n";

    std::vector<std::vector<double>> tables(slicers, table);
    std::array<double, slicers> offsets{};
    ModelRun run = run_model_per_slicer(corner, pulse, curve, tables, offsets, terms, dir);
    LogicCodes codes = read_logic_codes(run.model_text, run.codes_text);
    long at = std::lround(codes.tau * 1e12);
    if (at < 0 || at >= (long)pulse.volts.size()) throw std::runtime_error("the model's instant is outside the pulse");
    return curve_value(curve, 3 * pulse.volts[at]);
}

ModelTerms measure_model_terms(const Corner& corner, const SubcircuitLibrary& library, int seed,
                               double threshold_cm, const PulseResponse& pulse, const LargeSignalCurve& curve,
                               const std::string& dir) {
    ModelTerms terms;
    double before = cpu_seconds();
    terms.statics = measure_static_terms(corner, library, seed, threshold_cm, dir);

    // the trim bench's kickback stage on a nominal DAC and slicer of this bench's own
    DrawMeasure nominal = measure_draw(corner, library, 0, 1);
    int zero_code = nearest_zero_code(nominal.table[0]);
    terms.level = outer_level(corner, pulse, curve, nominal.table[0], terms.statics, make_folder(dir, "level"));
    terms.kick = measure_kick_stage(corner, library, nominal.table[0], zero_code, terms.level, nominal.bank.vcs,
                                    nominal.front.output_cm, make_folder(dir, "kick"));
    terms.cpu = cpu_seconds() - before;
    return terms;
}

ResolutionBand read_resolution_band(const std::string& path) {
    const char* const names[] = {"trip_uv", "capture_uv", "band_uv", "step_uv", "capture_bisected", "transients"};
    std::map<std::string, double> values;
    std::istringstream lines(read_text(path));
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::string name, equals, value, extra;
        if (!(fields >> name >> equals >> value) || equals != "=" || (fields >> extra))
            throw std::runtime_error("unparsed line '" + line + "' in " + path);
        if (std::find(std::begin(names), std::end(names), name) == std::end(names))
            throw std::runtime_error("unknown figure " + name + " in " + path);
        if (values.count(name)) throw std::runtime_error(name + " is given twice in " + path);
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(parsed))
            throw std::runtime_error(name + " is not a number in " + path);
        values[name] = parsed;
    }
    for (const char* name : names)
        if (!values.count(name)) throw std::runtime_error(std::string("no ") + name + " in " + path);

    ResolutionBand band;
    band.trip = values["trip_uv"] * 1e-6;
    band.capture = values["capture_uv"] * 1e-6;
    band.band = values["band_uv"] * 1e-6;
    band.step = values["step_uv"] * 1e-6;
    double bisected = values["capture_bisected"], transients = values["transients"];
    if (bisected != 0 && bisected != 1) throw std::runtime_error("capture_bisected is not 0 or 1 in " + path);
    if (transients < 1 || transients != std::floor(transients))
        throw std::runtime_error("transients is not a positive count in " + path);
    band.capture_bisected = bisected == 1;
    band.transients = static_cast<int>(transients);
    if (!(band.step > 0) || band.band < 0) throw std::runtime_error("a negative band or step in " + path);

    // The deck writes six significant digits.
    double scale = std::max({std::fabs(band.trip), std::fabs(band.capture), band.band});
    if (std::fabs(band.band - std::fabs(band.capture - band.trip)) > 2e-5 * scale + 1e-12)
        throw std::runtime_error("the band is not the distance from trip to capture in " + path);
    if (!band.capture_bisected && band.capture != band.trip)
        throw std::runtime_error("a capture that was not bisected differs from the trip in " + path);
    return band;
}

SensitivityChoice choose_sensitivity(double band, double step) {
    if (!std::isfinite(band) || !std::isfinite(step) || !(step > 0) || band < 0)
        throw std::runtime_error("the resolution band or its step is out of range");
    SensitivityChoice choice;
    choice.bound = band < step;
    choice.volts = choice.bound ? step : band;
    return choice;
}

Sensitivity measure_sensitivity(const Corner& corner, const SubcircuitLibrary& library, const std::string& dir) {
    for (const char* cell : {"slicer", "srlatch", "t2b", "tspc_dff"})
        if (!library.has(cell)) throw std::runtime_error(std::string("the resolution deck needs ") + cell + " in the netlist");
    Sensitivity sensitivity;
    double before = cpu_seconds();
    write_corner_piece(corner, 1.0, dir);
    std::remove((dir + "/band.txt").c_str());
    run_ngspice(dir, corner.root + "/bench/slicer_resolution.sp", "slicer_resolution.log");
    sensitivity.band = read_resolution_band(dir + "/band.txt");
    sensitivity.choice = choose_sensitivity(sensitivity.band.band, sensitivity.band.step);
    sensitivity.cpu = cpu_seconds() - before;
    return sensitivity;
}

std::string sensitivity_text(const Sensitivity& sensitivity) {
    const SensitivityChoice& choice = sensitivity.choice;
    if (!std::isfinite(choice.volts) || !(choice.volts > 0))
        throw std::runtime_error("the slicer's sensitivity is not a positive number");
    std::string text = choice.bound ? "# the bisection step, an upper bound of the slicer's resolution band, "
                                      "bench/slicer_resolution.sp in sensitivity\n"
                                    : "# the slicer's resolution band, bench/slicer_resolution.sp in sensitivity\n";
    return text + "sensitivity_v = " + number(choice.volts) + "\n";
}

void print_sensitivity(const Sensitivity& sensitivity) {
    const ResolutionBand& band = sensitivity.band;
    print("sensitivity_uv", sensitivity.choice.volts * 1e6);
    print("sensitivity_bound", sensitivity.choice.bound ? 1 : 0);
    print("resolution_trip_uv", band.trip * 1e6);
    print("resolution_capture_uv", band.capture * 1e6);
    print("resolution_band_uv", band.band * 1e6);
    print("resolution_step_uv", band.step * 1e6);
    print("resolution_capture_bisected", band.capture_bisected ? 1 : 0);
    print("resolution_transients", band.transients);
    print("sensitivity_cpu_s", sensitivity.cpu);
}

std::string static_terms_text(const StaticTerms& statics) {
    std::string text = "# pattern peak at the slicers with cal_short asserted over released, AC runs of "
                       "feedthrough/feedthrough.sp\n";
    text += "feedthrough = " + number(statics.feedthrough) + "\n";
    text += "# each phase's clock delay with its own load less the pulse deck's, clock/clock.sp\n";
    for (int phase = 0; phase < 2; ++phase)
        text += "tau_offset_ps_" + std::to_string(phase) + " = " + number(statics.tau_offset_ps[phase]) + "\n";
    return text;
}

std::string model_terms_text(const ModelTerms& terms) {
    const KickShifts& shifts = terms.kick.shifts;
    std::string text = static_terms_text(terms.statics);
    text += "# threshold on the DAC less on ideal sources, kick/<case>_dac and kick/<case>_ideal\n";
    text += "kick_shift_cal_v = " + number(shifts.cal) + "\n";
    text += "kick_shift_lo_v = " + number(shifts.lo) + "\n";
    text += "kick_shift_mid_v = " + number(shifts.cal) + "\n";
    text += "kick_shift_hi_v = " + number(shifts.hi) + "\n";
    text += "kick_shift_err_v = " + number(shifts.err) + "\n";
    return text;
}

void print_static_terms(const StaticTerms& statics, const std::string& suffix) {
    print("feedthrough" + suffix, statics.feedthrough);
    print("feedthrough_db" + suffix, 20 * std::log10(std::max(statics.feedthrough, 1e-300)));
    print("clock_deck_ck0_ps" + suffix, mean_of(statics.clock.phase[0]) * 1e12);
    print("clock_deck_retry" + suffix, statics.clock.retry);
    print("clock_deck_ck1_ps" + suffix, mean_of(statics.clock.phase[1]) * 1e12);
    print("clock_deck_reference_ps" + suffix, mean_of(statics.clock.reference) * 1e12);
    print("tau_offset_ps_0" + suffix, statics.tau_offset_ps[0]);
    print("tau_offset_ps_1" + suffix, statics.tau_offset_ps[1]);
    print("terms_cpu_s" + suffix, statics.cpu);
}

void print_model_terms(const ModelTerms& terms) {
    print_static_terms(terms.statics);
    print("kick_level_mv", terms.level * 1e3);
    print_kick(terms.kick);
    print("model_terms_cpu_s", terms.cpu);
}

int model_terms_bench() {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);

    // draw 1's terms, with the threshold common mode and pulse of nominal devices
    DrawMeasure nominal = measure_draw(corner, library, 0, 1);
    double threshold_cm = threshold_common_mode(nominal.bank.vthp, nominal.bank.vthn);
    PulseResponse pulse = characterise_pulse(corner, threshold_cm);
    FrontEndSupply front = characterise_front_end(corner);
    ModelTerms terms =
        measure_model_terms(corner, library, 1, threshold_cm, pulse, front.curve, make_folder(corner.dir, "terms"));
    Sensitivity sensitivity = measure_sensitivity(corner, library, make_folder(corner.dir, "sensitivity"));
    print_model_terms(terms);
    print_sensitivity(sensitivity);
    print("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace collevel
