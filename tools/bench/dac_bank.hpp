// DAC bank of the slice on one mismatch draw: every DAC's pins at every code
#pragma once
#include <string>
#include <vector>

#include "corner.hpp"
#include "mismatch.hpp"

namespace collevel {

// vthp and vthn of each DAC at codes 0..255
struct DacBank {
    std::vector<std::vector<double>> vthp, vthn;
};

// The reference and `count` DACs of the slice, each loaded by its slicer in reset, with
// the devices of draw `seed` (0 is nominal devices), run in dir.
DacBank measure_dac_bank(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                         const std::string& dir);

}  // namespace collevel
