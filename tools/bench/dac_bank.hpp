// DAC bank of the slice on one mismatch draw: every DAC's pins at every code
#pragma once
#include <array>
#include <string>
#include <vector>

#include "corner.hpp"
#include "mismatch.hpp"
#include "spice.hpp"

namespace collevel {

// vthp and vthn of each DAC at codes 0..255
struct DacBank {
    std::vector<std::vector<double>> vthp, vthn;
    double vcs = 0;  // the reference's output that the DACs ran on
};

// The reference and `count` DACs of the slice with the devices of draw `seed` (0 is
// nominal devices), run in dir. DAC 0 runs through the holds in a transient, and the others
// are read from operating points that start at its nets. The transfers are built from unit
// currents and checked against settled readings at the check codes. A check error above
// bank_check_limit throws.
DacBank measure_dac_bank(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                         const std::string& dir);

// Current elements of one DAC. Element 8r + c (0 to 62) is the unary unit in row r and
// column c, where column 7 of rows 0 to 6 is the fixed source on bus r + 1. Element 63 is
// the two-instance binary cell (b1) and element 64 the one-instance cell (b0).
constexpr int dac_elements = 65;
constexpr int dac_buses = 9;
constexpr double bank_check_limit = 0.3e-3;

// Whether the element's current goes to vthn at the code
bool feeds_vthn(int element, int code);

// Steering switch that carries the element at the code: 0 for the a switch (to bus r),
// 1 for the b switch (to bus r + 1). Fixed sources and binary cells have one path, 0.
int steering_path(int element, int code);

// Bus that takes the element at the code. The binary cells sit on bus 0 when on and on
// bus 8 when off.
int element_bus(int element, int code);

// Whether the bus is switched to vthn at the code
bool bus_on_vthn(int bus, int code);

// Source-instance current vectors of an element, as the flattener names them in DAC `dac`
std::vector<std::string> element_devices(int dac, int element);

// A function sampled at rising x, linear between samples and flat beyond the ends
struct Curve {
    std::vector<double> x, y;
    double at(double v) const;
};

// Sorted samples, one kept where two lie within 1 uV. Throws on a value that is not finite.
Curve curve_from(std::vector<std::pair<double, double>> samples);

// One reading of the bank at fixed codes, for each DAC
struct BankReading {
    std::vector<int> codes;
    std::vector<double> vthp, vthn, top;
    std::vector<std::array<double, dac_elements>> current;
    std::vector<std::array<double, dac_buses>> bus;
    double vdd = 0;
};

// The reading at time `at` from a table written by the bank deck. Throws on a missing
// vector or a time outside the table.
BankReading read_bank(const Table& table, double at, const std::vector<int>& codes);

// One DAC's model. An element's current depends on its path and on the voltage of the
// bus it feeds, through a shape common to the DAC. A bus sits below the output it is
// switched to by a drop that depends on that output's voltage.
struct UnitCurrents {
    std::array<std::array<double, 2>, dac_elements> current{}, bus_volts{};  // base reading of each path
    double vdd = 0, rload_p = 0, rload_n = 0, rcommon = 0;
    Curve shape;                                   // element current against bus voltage, relative
    std::array<std::array<Curve, 2>, dac_buses> drop;  // against the output voltage, on vthp (0) and vthn (1)
};

// Base currents of DAC `dac` from the readings at code 0 (b paths) and code 252 (a
// paths), and the loads from the same readings. The shape is flat and every drop empty.
UnitCurrents unit_currents(const BankReading& low, const BankReading& high, int dac);

// Shape from the readings at spread codes, and bus drops from the readings given (the
// base and spread readings, never a check)
void fit_bank_model(UnitCurrents& units, const std::vector<BankReading>& spread,
                    const std::vector<BankReading>& readings, int dac);

// Current of an element through a path into a bus at the given voltage
double element_current(const UnitCurrents& units, int element, int path, double bus_volts);

// vthp and vthn at every code
void build_transfer(const UnitCurrents& units, std::vector<double>& vthp, std::vector<double>& vthn);

// vcs from the reference's operating-point log (a `v(vcs) = <volts>` line)
double read_reference(const std::string& log);

// Largest difference between the built pins and a settled reading, over every DAC:
// the first value for vthp - vthn, the second for either pin alone
std::array<double, 2> check_error(const DacBank& bank, const BankReading& reading);

// Role of each reading in the bank's record
enum class BankRole { low, high, check, spread };
struct BankHold {
    BankRole role;
    std::vector<int> codes;
    double read = 0;
};

// The readings of a bank of `count` DACs, with their times
std::vector<BankHold> bank_holds(int count);

// Transfers from the bank's record: the model's fit, the transfers and the check, whose
// errors go to record_path. Throws when the check fails.
DacBank bank_from_record(const Table& table, int count, const std::string& record_path);

// A transient record of the bank sampled at the holds' read times, one row a hold.
// Throws when the record does not reach a hold.
Table record_at_holds(const Table& record, const std::vector<BankHold>& holds);

// Operating points of the bank, one table of one row a hold, as a record at the holds'
// read times. The first column of each (the operating point's scale) is dropped. Throws
// on a missing point, a point of more than one row, other vectors or a value that is not
// a number.
Table holds_from_points(const std::vector<Table>& points, const std::vector<BankHold>& holds);

// Nets of DAC `dac` in a flattened deck: every node of its devices that lies inside it
// (xdac<dac>.*) and its outputs, sorted. Throws when the outputs are missing.
std::vector<std::string> dac_nodes(const std::string& flattened, int dac);

// The hold whose code for DAC 0 is the nearest start for an operating point at `code`:
// fewest row and column lines that differ, then the nearest code. With same_low_bits only
// holds whose b1 and b0 match take part, unless there are none.
size_t guess_hold(const std::vector<BankHold>& holds, int code, bool same_low_bits);

// .nodeset lines that put DAC `dac` at the pilot DAC's nets (DAC 0, named as dac_nodes
// gives them) at guess_hold of the code. The binary cells' nets come from the hold with
// the same low bits. The pilot's record has one row a hold. Throws on a missing net, a
// value that is not a number or a record of another length.
std::string guess_nodesets(const Table& pilot, const std::vector<BankHold>& holds, int code,
                           const std::vector<std::string>& nodes, int dac);

// An operating point written with `wrdata all`, named as the bank's decks save it: a node
// voltage as v(node), a device's vector as it is. The first column, the scale, stays.
Table with_saved_names(Table point);

// A hold deck whose operating points give up their transient stage after 100 ns in 10 ns
// steps, rather than ngspice's 10 us. Throws unless the deck has one control section.
std::string with_short_transient_op(const std::string& deck);

// The last point of a DC sweep of vcs from 0 to its working value, as an operating point
// of one row. Throws when the sweep is empty, holds a value that is not a number or ends
// more than 1 uV from vcs.
Table end_of_ramp(const Table& sweep, double vcs);

}  // namespace collevel
