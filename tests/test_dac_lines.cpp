// The benches' DAC lines against rx_logic's at every code, run on Icarus
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench/dac.hpp"
#include "check.hpp"

using namespace collevel;
namespace fs = std::filesystem;

namespace {

struct LineRecord {
    int dac = 0;
    int code = 0;
    std::string lines;
};

// Records of the testbench's log. Lines that are not records or the closing count (such
// as Icarus's own notes) are skipped, and a record that does not parse fails.
std::vector<LineRecord> read_records(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::vector<LineRecord> records;
    bool finished = false;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string first;
        fields >> first;
        if (first == "rounds") {
            finished = true;
            continue;
        }
        if (first != "dac") continue;
        LineRecord record;
        std::string code_word, lines_word, rest;
        if (!(fields >> record.dac >> code_word >> record.code >> lines_word >> record.lines) || code_word != "code" ||
            lines_word != "lines" || (fields >> rest))
            throw std::runtime_error("unparsed record '" + line + "'");
        if (record.dac < 0 || record.dac > 7 || record.code < 0 || record.code > 255)
            throw std::runtime_error("no such DAC or code in '" + line + "'");
        if (record.lines.size() != dac_line_count || record.lines.find_first_not_of("01") != std::string::npos)
            throw std::runtime_error("lines are not 30 known bits in '" + line + "'");
        records.push_back(record);
    }
    if (!finished) throw std::runtime_error(path + " ends before the testbench's closing count");
    return records;
}

std::string expected(int code) {
    std::string text;
    for (bool high : dac_code_lines(code)) text += high ? '1' : '0';
    return text;
}

int mismatches(const std::vector<LineRecord>& records) {
    int count = 0;
    for (const auto& record : records)
        if (record.lines != expected(record.code)) {
            std::printf("DAC %d, code %d: rx_logic %s, benches %s\n", record.dac, record.code, record.lines.c_str(),
                        expected(record.code).c_str());
            ++count;
        }
    return count;
}

// Lines that the dac bench's copy of a code sees, read from the nets on that copy's
// instance line: a rail, or a counter line at the copy's hold
std::string copy_pattern(int code) {
    int copy = code / copy_codes, hold = code % copy_codes;
    std::istringstream fields(copy_instance(copy));
    std::string name, net, text;
    fields >> name;
    const auto& names = dac_line_names();
    for (int line = 0; line < dac_line_count; ++line) {
        if (!(fields >> net)) throw std::runtime_error("copy " + std::to_string(copy) + " has too few line pins");
        if (net == "vdd" || net == "0") {
            text += net == "vdd" ? '1' : '0';
            continue;
        }
        auto counter = std::find(names.begin(), names.end(), net);
        if (counter == names.end()) throw std::runtime_error("copy " + std::to_string(copy) + " has a pin on " + net);
        text += dac_code_lines(hold)[counter - names.begin()] ? '1' : '0';
    }
    return text;
}

int copy_mismatches(const std::vector<LineRecord>& records) {
    int count = 0;
    for (const auto& record : records)
        if (record.lines != copy_pattern(record.code)) {
            std::printf("code %d: rx_logic %s, dac bench copy %s\n", record.code, record.lines.c_str(),
                        copy_pattern(record.code).c_str());
            ++count;
        }
    return count;
}

bool every_code_on_every_dac(const std::vector<LineRecord>& records) {
    std::set<std::pair<int, int>> seen;
    for (const auto& record : records) seen.insert({record.dac, record.code});
    return seen.size() == 8 * 256;
}

// Compiles rx_logic with the lines testbench and runs it, leaving its log in scratch
std::string run_testbench(const fs::path& rtl, const fs::path& scratch) {
    fs::create_directories(scratch);
    std::vector<std::string> sources;
    for (const auto& entry : fs::directory_iterator(rtl))
        if (entry.path().extension() == ".sv") sources.push_back(entry.path().string());
    if (sources.empty()) throw std::runtime_error("no RTL in " + rtl.string());
    const fs::path program = scratch / "dac_lines.vvp";
    const fs::path log = scratch / "dac_lines.log";
    fs::remove(program);
    fs::remove(log);
    std::string compile = "iverilog -g2012 -c '" + (rtl / "tb" / "iverilog.cf").string() + "' -o '" + program.string() + "'";
    for (const auto& source : sources) compile += " '" + source + "'";
    compile += " '" + (rtl / "tb" / "dac_lines_tb.sv").string() + "' > '" + (scratch / "iverilog.log").string() + "' 2>&1";
    if (std::system(compile.c_str()) != 0 || !fs::exists(program))
        throw std::runtime_error("iverilog failed, see " + (scratch / "iverilog.log").string());
    if (std::system(("vvp -n '" + program.string() + "' > '" + log.string() + "' 2>&1").c_str()) != 0)
        throw std::runtime_error("vvp failed, see " + log.string());
    return log.string();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_dac_lines CASES RTL SCRATCH\n");
        return 2;
    }
    const std::string cases = std::string(argv[1]) + "/dac_lines";

    // the reader and the comparison on written logs
    auto good = read_records(cases + "/good.txt");
    check("a good log gives its four records", good.size() == 4 && good[1].dac == 1 && good[1].code == 37);
    check("a good log matches", mismatches(good) == 0);
    check("a good log matches the dac bench's copies", copy_mismatches(good) == 0);
    check("four records do not cover every code", !every_code_on_every_dac(good));
    check("a log with one column line flipped counts one mismatch", mismatches(read_records(cases + "/flipped.txt")) == 1);
    check("lines of two DACs swapped count two mismatches", mismatches(read_records(cases + "/swapped.txt")) == 2);
    check("the flipped line counts one mismatch against the copies",
          copy_mismatches(read_records(cases + "/flipped.txt")) == 1);
    check("a garbled record fails", throws([&] { read_records(cases + "/garbled.txt"); }, "unparsed"));
    check("unknown bits fail", throws([&] { read_records(cases + "/unknown.txt"); }, "known bits"));
    check("a short line vector fails", throws([&] { read_records(cases + "/short.txt"); }, "known bits"));
    check("a log cut before its end fails", throws([&] { read_records(cases + "/unfinished.txt"); }, "closing count"));
    check("a missing log fails", throws([&] { read_records(cases + "/no_such_log.txt"); }));

    // rx_logic at every code on every DAC
    try {
        auto records = read_records(run_testbench(argv[2], argv[3]));
        check("rx_logic's log covers every code on every DAC", every_code_on_every_dac(records));
        check("rx_logic's lines after reset are code 128's", records.size() == 8 * 257 && records[0].code == 128 &&
                                                                 mismatches({records.begin(), records.begin() + 8}) == 0);
        check("rx_logic's lines equal the benches' at every code", mismatches(records) == 0);
        check("rx_logic's lines equal those of the dac bench's copies at every code", copy_mismatches(records) == 0);
    } catch (const std::exception& error) {
        std::printf("%s\n", error.what());
        check("rx_logic's lines testbench runs", false);
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
