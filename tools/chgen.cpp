// Generator of bench/channel.sp, the RLGC ladder of the package route

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// Route parameters, per side
constexpr double line_impedance = 50.0;
constexpr double line_delay = 80e-12;  // close to the phase delay at 8 GHz
constexpr int section_count = 48;
constexpr double dc_resistance = 3.0;
constexpr double loss_tangent = 0.02;
constexpr double target_loss_db = 8.0;
constexpr double target_frequency = 8e9;

// Branch corners, with the band and accuracy each fit must hold
struct Fit {
    std::vector<double> corners;
    double lowest;
    double highest;
    double exponent;
    double tolerance;
};
const Fit skin_fit{{0.15e9, 1e9, 6.5e9, 42e9}, 0.3e9, 40e9, 0.5, 0.025};
const Fit dielectric_fit{{1e9, 10e9, 100e9}, 1e9, 40e9, 1.0, 0.06};

// The ladder must track the continuous line this closely up to this frequency
constexpr double line_check_frequency = 32e9;
constexpr double line_check_db = 0.3;
constexpr double line_check_delay = 1e-12;

struct Branch {
    double resistance;
    double reactive;  // inductance of a skin branch, capacitance of a dielectric branch
};

struct Section {
    double resistance;
    double inductance;
    std::vector<Branch> skin;  // parallel R-L, in series with the line
    double capacitance;
    std::vector<Branch> dielectric;  // series R-C, across the shunt C
};

struct Abcd {
    Complex a, b, c, d;
};

Abcd operator*(const Abcd& x, const Abcd& y)
{
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d,
            x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

Complex series_impedance(const Section& section, double frequency)
{
    const double omega = 2 * pi * frequency;
    Complex impedance(section.resistance, omega * section.inductance);
    for (const Branch& branch : section.skin) {
        const Complex reactance(0, omega * branch.reactive);
        impedance += branch.resistance * reactance / (branch.resistance + reactance);
    }
    return impedance;
}

Complex shunt_admittance(const Section& section, double frequency)
{
    const double omega = 2 * pi * frequency;
    Complex admittance(0, omega * section.capacitance);
    for (const Branch& branch : section.dielectric) {
        const Complex susceptance(0, omega * branch.reactive);
        admittance += susceptance / (1.0 + branch.resistance * susceptance);
    }
    return admittance;
}

// Tee ladder: half series, then shunt and full series, ending in shunt and half series
Abcd ladder_abcd(const Section& section, double frequency)
{
    const Complex half = series_impedance(section, frequency) / 2.0;
    const Complex shunt = shunt_admittance(section, frequency);
    const Abcd series_half{1.0, half, 0.0, 1.0};
    const Abcd series_full{1.0, 2.0 * half, 0.0, 1.0};
    const Abcd shunt_step{1.0, 0.0, shunt, 1.0};

    Abcd total = series_half * shunt_step;
    for (int index = 1; index < section_count; ++index)
        total = total * series_full * shunt_step;
    return total * series_half;
}

Abcd line_abcd(const Section& section, double frequency)
{
    const Complex impedance = series_impedance(section, frequency);
    const Complex admittance = shunt_admittance(section, frequency);
    const Complex gamma = double(section_count) * std::sqrt(impedance) * std::sqrt(admittance);
    const Complex characteristic = std::sqrt(impedance) / std::sqrt(admittance);
    return {std::cosh(gamma), characteristic * std::sinh(gamma),
            std::sinh(gamma) / characteristic, std::cosh(gamma)};
}

Complex transmission(const Abcd& m)
{
    const double z0 = line_impedance;
    return 2.0 / (m.a + m.b / z0 + m.c * z0 + m.d);
}

double loss_db(const Complex& s21) { return 20 * std::log10(std::abs(s21)); }

double group_delay(const Section& section, double frequency, bool ladder)
{
    const double step = 1e6;
    auto phase = [&](double f) {
        return std::arg(transmission(ladder ? ladder_abcd(section, f) : line_abcd(section, f)));
    };
    double difference = phase(frequency + step) - phase(frequency - step);
    difference = std::remainder(difference, 2 * pi);
    return -difference / (2 * pi * 2 * step);
}

// Least squares on a log grid with relative weights, small dense normal equations
std::vector<double> fit_branches(const Fit& fit)
{
    const int count = int(fit.corners.size());
    const int points = 400;
    auto frequency_at = [&](int point) {
        return fit.lowest * std::pow(fit.highest / fit.lowest, point / double(points - 1));
    };
    auto basis = [&](int k, double frequency) {
        const double x = frequency / fit.corners[k];
        return x * x / (1 + x * x) / std::pow(frequency, fit.exponent);
    };

    std::vector<std::vector<double>> normal(count, std::vector<double>(count + 1, 0.0));
    for (int point = 0; point < points; ++point) {
        const double frequency = frequency_at(point);
        for (int i = 0; i < count; ++i) {
            for (int j = 0; j < count; ++j)
                normal[i][j] += basis(i, frequency) * basis(j, frequency);
            normal[i][count] += basis(i, frequency);
        }
    }

    for (int column = 0; column < count; ++column) {
        int pivot = column;
        for (int row = column + 1; row < count; ++row)
            if (std::abs(normal[row][column]) > std::abs(normal[pivot][column]))
                pivot = row;
        std::swap(normal[column], normal[pivot]);
        for (int row = 0; row < count; ++row) {
            if (row == column)
                continue;
            const double factor = normal[row][column] / normal[column][column];
            for (int j = column; j <= count; ++j)
                normal[row][j] -= factor * normal[column][j];
        }
    }

    std::vector<double> weights(count);
    for (int k = 0; k < count; ++k) {
        weights[k] = normal[k][count] / normal[k][k];
        if (!(weights[k] > 0))
            throw std::runtime_error("branch fit gave a non-positive element");
    }

    for (int point = 0; point < points; ++point) {
        double sum = 0;
        for (int k = 0; k < count; ++k)
            sum += weights[k] * basis(k, frequency_at(point));
        if (std::abs(sum - 1) > fit.tolerance)
            throw std::runtime_error("branch fit misses its tolerance");
    }
    return weights;
}

// Shape of the branches is fixed, skin_scale sets the conductor loss
Section build_section(double skin_scale)
{
    const double section_delay = line_delay / section_count;
    const double reference_omega = 2 * pi * target_frequency;
    Section section;
    section.resistance = dc_resistance / section_count;

    // skin, resistance rising as sqrt(f)
    const std::vector<double> skin_weights = fit_branches(skin_fit);
    double internal_inductance = 0;
    for (size_t k = 0; k < skin_weights.size(); ++k) {
        const double resistance = skin_scale * skin_weights[k];
        const double inductance = resistance / (2 * pi * skin_fit.corners[k]);
        section.skin.push_back({resistance, inductance});
        const Complex reactance(0, reference_omega * inductance);
        internal_inductance += std::imag(resistance * reactance / (resistance + reactance)) / reference_omega;
    }

    // The internal inductance at 8 GHz comes out of the external one to hold the delay.
    section.inductance = line_impedance * section_delay - internal_inductance;

    // dielectric, conductance rising as f
    const double capacitance = section_delay / line_impedance;
    const std::vector<double> dielectric_weights = fit_branches(dielectric_fit);
    double dispersive_capacitance = 0;
    for (size_t k = 0; k < dielectric_weights.size(); ++k) {
        const double conductance = 2 * pi * capacitance * loss_tangent * dielectric_weights[k];
        const double time_constant = 1 / (2 * pi * dielectric_fit.corners[k]);
        section.dielectric.push_back({1 / conductance, conductance * time_constant});
        const double x = target_frequency / dielectric_fit.corners[k];
        dispersive_capacitance += conductance * time_constant / (1 + x * x);
    }
    section.capacitance = capacitance - dispersive_capacitance;
    return section;
}

Section solve_section()
{
    double low = 0, high = 1e-3;
    while (loss_db(transmission(ladder_abcd(build_section(high), target_frequency))) > -target_loss_db)
        high *= 2;
    for (int iteration = 0; iteration < 100; ++iteration) {
        const double middle = (low + high) / 2;
        const double loss = loss_db(transmission(ladder_abcd(build_section(middle), target_frequency)));
        (loss > -target_loss_db ? low : high) = middle;
    }

    const Section section = build_section((low + high) / 2);
    if (!(section.inductance > 0 && section.capacitance > 0))
        throw std::runtime_error("negative line inductance or capacitance");
    return section;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void write_chain(std::ostream& out, const Section& section, double fraction, const std::string& name)
{
    out << ".subckt " << name << " a b\n";
    out << "R0 a n0 " << number(section.resistance * fraction) << "\n";
    out << "L0 n0 n1 " << number(section.inductance * fraction) << "\n";
    const size_t count = section.skin.size();
    for (size_t k = 0; k < count; ++k) {
        const std::string from = "n" + std::to_string(k + 1);
        const std::string to = k + 1 == count ? "b" : "n" + std::to_string(k + 2);
        out << "Rs" << k << " " << from << " " << to << " " << number(section.skin[k].resistance * fraction) << "\n";
        out << "Ls" << k << " " << from << " " << to << " " << number(section.skin[k].reactive * fraction) << "\n";
    }
    out << ".ends " << name << "\n\n";
}

void write_shunt(std::ostream& out, const Section& section)
{
    out << ".subckt channel_shunt a\n";
    out << "C0 a 0 " << number(section.capacitance) << "\n";
    for (size_t k = 0; k < section.dielectric.size(); ++k) {
        out << "Rd" << k << " a d" << k << " " << number(section.dielectric[k].resistance) << "\n";
        out << "Cd" << k << " d" << k << " 0 " << number(section.dielectric[k].reactive) << "\n";
    }
    out << ".ends channel_shunt\n\n";
}

void write_side(std::ostream& out)
{
    out << ".subckt channel_side in out\n";
    out << "Xh0 in m1 channel_half\n";
    for (int index = 1; index <= section_count; ++index) {
        const std::string node = "m" + std::to_string(index);
        out << "Xp" << index << " " << node << " channel_shunt\n";
        if (index < section_count)
            out << "Xs" << index << " " << node << " m" << index + 1 << " channel_series\n";
    }
    out << "Xh1 m" << section_count << " out channel_half\n";
    out << ".ends channel_side\n\n";
}

// Largest departure of the ladder from the continuous line, in dB and in group delay
std::pair<double, double> check_line(const Section& section)
{
    double worst_loss = 0, worst_delay = 0;
    for (double frequency = 10e6; frequency <= line_check_frequency; frequency += 10e6) {
        const double ladder = loss_db(transmission(ladder_abcd(section, frequency)));
        const double line = loss_db(transmission(line_abcd(section, frequency)));
        worst_loss = std::max(worst_loss, std::abs(ladder - line));
    }
    for (double frequency = 1e9; frequency <= line_check_frequency; frequency += 1e9) {
        const double skew = group_delay(section, frequency, true) - group_delay(section, frequency, false);
        worst_delay = std::max(worst_delay, std::abs(skew));
    }

    if (worst_loss > line_check_db || worst_delay > line_check_delay)
        throw std::runtime_error("ladder departs from the line, add sections");
    return {worst_loss, worst_delay};
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: chgen OUTPUT.sp\n";
        return 2;
    }

    try {
        const Section section = solve_section();
        const auto departure = check_line(section);

        std::ostringstream out;
        char line[160];
        out << "* Package route channel, 100 ohm differential, two uncoupled 50 ohm RLGC ladders\n";
        out << "* Generated by tools/chgen.cpp with make channel (build/tools/chgen bench/channel.sp).\n";
        out << "* Do not edit by hand. Change the generator and regenerate.\n";
        out << "*\n";
        std::snprintf(line, sizeof line, "* %d sections per side, %g ohm DC per side, loss tangent %g\n",
                      section_count, dc_resistance, loss_tangent);
        out << line;
        for (double frequency : {4e9, 8e9, 16e9, 32e9}) {
            std::snprintf(line, sizeof line, "* SDD21 at %g GHz: %.2f dB\n", frequency / 1e9,
                          loss_db(transmission(ladder_abcd(section, frequency))));
            out << line;
        }
        std::snprintf(line, sizeof line, "* Group delay: %.1f ps at 1 GHz, %.1f ps at 8 GHz\n",
                      group_delay(section, 1e9, true) * 1e12, group_delay(section, 8e9, true) * 1e12);
        out << line;
        std::snprintf(line, sizeof line,
                      "* Up to %g GHz the ladder stays within %.2f dB and %.2f ps of the continuous line.\n\n",
                      line_check_frequency / 1e9, departure.first, departure.second * 1e12);
        out << line;

        out << ".subckt channel inp inn outp outn\n";
        out << "Xp inp outp channel_side\n";
        out << "Xn inn outn channel_side\n";
        out << ".ends channel\n\n";
        write_side(out);
        write_chain(out, section, 1.0, "channel_series");
        write_chain(out, section, 0.5, "channel_half");
        write_shunt(out, section);

        std::ofstream file(argv[1]);
        file << out.str();
        if (!file.flush())
            throw std::runtime_error(std::string("cannot write ") + argv[1]);
        std::cout << out.str().substr(0, out.str().find(".subckt"));
    } catch (const std::exception& error) {
        std::cerr << "chgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
