// Known answers for the PRBS7 pattern, its Gray mapping and the transmitter PWL

#include "prbs.hpp"
#include "txpwl.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

int failures = 0;

void expect(bool condition, const std::string& what)
{
    if (!condition) {
        std::printf("FAIL: %s\n", what.c_str());
        ++failures;
    }
}

template <typename Function>
bool throws(Function function)
{
    try {
        function();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

void test_bits()
{
    const std::vector<int> bits = prbs::prbs7_bits(3 * 127);

    const std::string first = "0000001000001100";
    std::string text;
    for (int index = 0; index < 16; ++index)
        text += char('0' + bits[index]);
    expect(text == first, "first 16 bits are " + text + ", expected " + first);

    bool periodic = true;
    for (size_t index = 127; index < bits.size(); ++index)
        periodic = periodic && bits[index] == bits[index - 127];
    expect(periodic, "bit sequence repeats every 127 bits");

    int ones = 0;
    for (int index = 0; index < 127; ++index)
        ones += bits[index];
    expect(ones == 64, "64 ones in one period, got " + std::to_string(ones));

    // The last bit of a period is the seed's last bit, so the next 7 bits restart the sequence.
    expect(bits[126] == 1 && bits[120] == 1, "period ends on the all-ones state");
}

void test_gray()
{
    expect(prbs::symbol_from_bits(0, 0) == -3, "00 maps to -3");
    expect(prbs::symbol_from_bits(0, 1) == -1, "01 maps to -1");
    expect(prbs::symbol_from_bits(1, 1) == +1, "11 maps to +1");
    expect(prbs::symbol_from_bits(1, 0) == +3, "10 maps to +3");

    for (int symbol : {-3, -1, +1, +3}) {
        const auto bits = prbs::bits_from_symbol(symbol);
        expect(prbs::symbol_from_bits(bits.first, bits.second) == symbol,
               "round trip of symbol " + std::to_string(symbol));
    }

    expect(throws([] { prbs::bits_from_symbol(0); }), "symbol 0 is rejected");
    expect(throws([] { prbs::bits_from_symbol(2); }), "symbol 2 is rejected");
    expect(throws([] { prbs::symbol_from_bits(2, 0); }), "bit value 2 is rejected");
}

void test_symbols()
{
    const std::vector<int> symbols = prbs::pam4_symbols(3 * prbs::pam4_period);

    // Pairs 00 00 00 10 00 00 11 00 from the first 16 bits
    const std::vector<int> first = {-3, -3, -3, +3, -3, -3, +1, -3};
    expect(std::vector<int>(symbols.begin(), symbols.begin() + 8) == first, "first 8 symbols");

    // Symbol 63 straddles the bit period: bit 126 (1) then bit 0 (0)
    expect(symbols[63] == +3, "symbol 63 takes bits 126 and 0");
    expect(symbols[64] == -3, "symbol 64 takes bits 1 and 2");

    bool periodic = true;
    for (size_t index = prbs::pam4_period; index < symbols.size(); ++index)
        periodic = periodic && symbols[index] == symbols[index - prbs::pam4_period];
    expect(periodic, "symbol sequence repeats every 127 symbols");

    std::map<int, int> counts;
    for (int index = 0; index < 127; ++index)
        ++counts[symbols[index]];
    expect(counts[-3] == 31 && counts[-1] == 32 && counts[+1] == 32 && counts[+3] == 32,
           "each level 32 times per period, -3 31 times");
}

// Linear interpolation of one PWL source from the include text
double pwl_value(const std::string& text, const std::string& name, double time)
{
    const size_t begin = text.find(name + " ");
    const size_t open = text.find('(', begin);
    const size_t close = text.find(')', open);
    if (begin == std::string::npos || open == std::string::npos || close == std::string::npos)
        throw std::runtime_error("source " + name + " not found");

    std::string body = text.substr(open + 1, close - open - 1);
    for (char& character : body)
        if (character == '+' || character == 'p')
            character = ' ';
    std::istringstream in(body);
    std::vector<double> times, values;
    double t, v;
    while (in >> t >> v) {
        times.push_back(t * 1e-12);
        values.push_back(v);
    }
    if (times.size() < 2)
        throw std::runtime_error("source " + name + " has no corners");

    if (time <= times.front())
        return values.front();
    for (size_t index = 1; index < times.size(); ++index) {
        if (!(times[index] > times[index - 1]))
            throw std::runtime_error("PWL times of " + name + " do not increase");
        if (time <= times[index]) {
            const double fraction = (time - times[index - 1]) / (times[index] - times[index - 1]);
            return values[index - 1] + fraction * (values[index] - values[index - 1]);
        }
    }
    return values.back();
}

void test_pwl_pattern()
{
    txpwl::Options options;
    options.common_mode = 0.35;
    options.start = 200e-12;
    options.symbols = 20;
    const std::string text = txpwl::tx_pwl(options);
    const std::vector<int> symbols = prbs::pam4_symbols(options.symbols);
    const double symbol_time = 62.5e-12, edge = 15e-12;

    auto differential = [&](double time) { return pwl_value(text, "Vtxp", time) - pwl_value(text, "Vtxn", time); };
    auto common = [&](double time) { return (pwl_value(text, "Vtxp", time) + pwl_value(text, "Vtxn", time)) / 2; };

    expect(std::abs(differential(100e-12)) < 1e-9, "0 V differential before the start");
    expect(std::abs(differential(1.5e-9)) < 1e-9, "0 V differential after the last symbol");

    bool levels = true, middles = true, edges = true, centred = true;
    double previous = 0;
    for (int index = 0; index < options.symbols; ++index) {
        const double boundary = options.start + index * symbol_time;
        const double level = 0.8 * symbols[index] / 3;
        levels = levels && std::abs(differential(boundary + symbol_time / 2) - level) < 1e-6;
        middles = middles && std::abs(differential(boundary + edge / 2) - (previous + level) / 2) < 1e-6;
        edges = edges && std::abs(differential(boundary) - previous) < 1e-6
                      && std::abs(differential(boundary + edge) - level) < 1e-6;
        centred = centred && std::abs(common(boundary + edge / 2) - 0.35) < 1e-6;
        previous = level;
    }
    expect(levels, "mid-symbol levels are +-800 and +-266.7 mV differential in pattern order");
    expect(middles, "edges pass the midpoint at 7.5 ps");
    expect(edges, "edges start on the symbol boundary and take 15 ps");
    expect(centred, "both sides swing around the common mode");
    expect(std::abs(pwl_value(text, "Vtxp", 200e-12 + 3.5 * symbol_time) - (0.35 + 0.4)) < 1e-6,
           "symbol 3 (+3) puts txp 400 mV above the common mode");
}

void test_pwl_isolated()
{
    txpwl::Options options;
    options.start = 100e-12;
    options.symbols = 8;
    options.isolated = 2;
    options.isolated_level = -1;
    const std::string text = txpwl::tx_pwl(options);
    auto differential = [&](double time) { return pwl_value(text, "Vtxp", time) - pwl_value(text, "Vtxn", time); };

    bool quiet = true;
    for (int index = 0; index < options.symbols; ++index) {
        const double middle = options.start + (index + 0.5) * 62.5e-12;
        const double expected = index == 2 ? -0.8 / 3 : 0.0;
        quiet = quiet && std::abs(differential(middle) - expected) < 1e-6;
    }
    expect(quiet, "isolated -1 symbol in slot 2 with 0 V elsewhere");

    options.isolated = 8;
    expect(throws([&] { txpwl::tx_pwl(options); }), "isolated slot past the end is rejected");
    options.isolated = -1;
    options.edge_time = 62.5e-12;
    expect(throws([&] { txpwl::tx_pwl(options); }), "edge as long as a symbol is rejected");
    expect(throws([&] { pwl_value("Vtxp txp 0 PWL(0p)", "Vtxp", 0); }), "garbled PWL is rejected");
}

void test_pwl_slots()
{
    txpwl::Options options;
    options.start = 50e-12;
    const std::string text = txpwl::tx_pwl({+3, 0, -1, +1}, options);
    auto differential = [&](double time) { return pwl_value(text, "Vtxp", time) - pwl_value(text, "Vtxn", time); };

    const std::vector<double> expected = {0.8, 0.0, -0.8 / 3, 0.8 / 3, 0.0};
    bool match = true;
    for (size_t index = 0; index < expected.size(); ++index)
        match = match && std::abs(differential(50e-12 + (index + 0.5) * 62.5e-12) - expected[index]) < 1e-6;
    expect(match, "explicit slots +3 0 -1 +1 then idle");
    expect(throws([&] { txpwl::tx_pwl({+3, 2}, options); }), "slot level 2 is rejected");
}

}  // namespace

int main()
{
    test_bits();
    test_gray();
    test_symbols();
    test_pwl_pattern();
    test_pwl_isolated();
    test_pwl_slots();

    if (failures) {
        std::printf("test_prbs: %d failures\n", failures);
        return 1;
    }
    std::printf("test_prbs: pass\n");
    return 0;
}
