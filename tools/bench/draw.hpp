// Measurements of the slice's blocks on one mismatch draw, shared by the trim and lane benches
#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "dac_bank.hpp"
#include "mismatch.hpp"
#include "spice.hpp"
#include "trim.hpp"

namespace collevel {

// "nominal" for seed 0, else "draw<seed>"
std::string draw_name(int seed);

// The draw of seed `seed` on the blocks of rx_top, for a deck that names them as rx_top
// does (xterm, xbias, xctle, xref, and xdac<i>, xsl<i>, xsr<i> for i below count)
Draw slice_draw(int seed, int count);

// Front end at rest, with cal_short asserted and then released
FrontEnd measure_front_end(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& dir);

// Slicer trip points at the given threshold pins, with one deck a slicer (dir/<name><i>.sp),
// each searching with the sets' guesses. A slicer alone runs only the transients its own
// searches need, and each costs less than its share of a transient of eight, whose time
// steps follow every slicer's regeneration. A set with a band but no guesses is searched in
// full on slicer 0 first, and slicer 0's trips then give the other slicers their guesses
// (seeded_sets).
std::map<std::string, std::vector<double>> measure_trips_alone(const Corner& corner, const SubcircuitLibrary& library,
                                                               int seed, const std::vector<TripSet>& sets, int steps,
                                                               double input_cm, const std::string& dir,
                                                               const std::string& name);

// The sets cut to slicer 0, with no guess or band, so that it searches every step
std::vector<TripSet> first_slicer_sets(const std::vector<TripSet>& sets);

// The sets with a guess for every set that has a band and none: slicer 0's trip in the
// set less its trip in guess_after, the same for every slicer. Throws when slicer 0 has no
// trip in either.
std::vector<TripSet> seeded_sets(const std::vector<TripSet>& sets, const std::map<std::string, std::vector<double>>& first);

// Everything measured on one draw before the model runs
struct DrawMeasure {
    FrontEnd front;
    DacBank bank;
    std::vector<SlicerReferral> referral;
    std::vector<std::vector<double>> table;  // threshold at the slicer input against code
};

// Front end, DAC bank and slicer referrals of `count` slicers on draw `seed`, in
// <corner dir>/trim_<draw name>. Each outer point is first sought near the slicer's own
// middle point plus the expected referral's rise (the nominal slicer's), or, with none
// given, slicer 0's own rise.
DrawMeasure measure_draw(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                         const SlicerReferral* expected = nullptr);

}  // namespace collevel
