// PRBS7 bits and the Gray-coded PAM4 symbols sent by the bench transmitter
#pragma once

#include <cstddef>
#include <stdexcept>
#include <utility>
#include <vector>

namespace prbs {

constexpr int prbs7_period = 127;
constexpr int pam4_period = 127;

// x^7 + x^6 + 1 from the all-ones seed. Each output bit is the new feedback bit,
// b[n] = b[n-6] xor b[n-7], so the sequence begins 0000001000001100.
inline std::vector<int> prbs7_bits(std::size_t count)
{
    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = 0x7f;
    for (std::size_t index = 0; index < count; ++index) {
        const unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | feedback) & 0x7fu;
        bits.push_back(int(feedback));
    }
    return bits;
}

// Gray code, msb first: 00 -3, 01 -1, 11 +1, 10 +3
inline int symbol_from_bits(int msb, int lsb)
{
    if ((msb != 0 && msb != 1) || (lsb != 0 && lsb != 1))
        throw std::invalid_argument("PAM4 bits must be 0 or 1");
    static const int levels[2][2] = {{-3, -1}, {+3, +1}};
    return levels[msb][lsb];
}

inline std::pair<int, int> bits_from_symbol(int symbol)
{
    switch (symbol) {
    case -3: return {0, 0};
    case -1: return {0, 1};
    case +1: return {1, 1};
    case +3: return {1, 0};
    }
    throw std::invalid_argument("PAM4 symbol must be -3, -1, +1 or +3");
}

// Symbol k takes bits 2k and 2k+1, so the pattern covers the bit sequence twice per period.
inline std::vector<int> pam4_symbols(std::size_t count)
{
    const std::vector<int> bits = prbs7_bits(prbs7_period);
    std::vector<int> symbols;
    symbols.reserve(count);
    for (std::size_t index = 0; index < count; ++index) {
        const std::size_t first = (2 * index) % prbs7_period;
        const std::size_t second = (2 * index + 1) % prbs7_period;
        symbols.push_back(symbol_from_bits(bits[first], bits[second]));
    }
    return symbols;
}

}  // namespace prbs
