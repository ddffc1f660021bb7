#include "mismatch.hpp"

#include "spice.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace collevel {

struct SubcircuitLibrary::Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> lines;
    std::map<std::string, std::shared_ptr<Subcircuit>> nested;
    const Subcircuit* parent = nullptr;
};

namespace {

using Subcircuit = SubcircuitLibrary::Subcircuit;

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream fields(line);
    std::vector<std::string> tokens;
    std::string token;
    while (fields >> token) tokens.push_back(token);
    return tokens;
}

// Logical lines: continuations joined, comments and inline $ comments dropped
std::vector<std::string> logical_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    std::string line;
    while (std::getline(input, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        size_t dollar = line.find('$');
        if (dollar != std::string::npos) line.erase(dollar);
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*') continue;
        line = line.substr(first);
        if (line[0] == '+') {
            if (lines.empty()) throw std::runtime_error("continuation line with nothing before it");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

std::string folder_of(const std::string& path) {
    size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

std::string include_path(const std::string& line, const std::string& source) {
    std::string rest = line.substr(line.find_first_of(" \t") == std::string::npos ? line.size()
                                                                                 : line.find_first_of(" \t"));
    size_t first = rest.find_first_not_of(" \t\"'");
    size_t last = rest.find_last_not_of(" \t\"'");
    if (first == std::string::npos) throw std::runtime_error(source + ": .include without a file");
    std::string path = rest.substr(first, last - first + 1);
    if (path[0] != '/') path = folder_of(source) + "/" + path;
    return path;
}

const Subcircuit* find(const std::map<std::string, std::shared_ptr<Subcircuit>>& top, const Subcircuit* scope,
                       const std::string& name) {
    for (const Subcircuit* s = scope; s; s = s->parent) {
        auto found = s->nested.find(name);
        if (found != s->nested.end()) return found->second.get();
    }
    auto found = top.find(name);
    return found == top.end() ? nullptr : found->second.get();
}

std::uint64_t splitmix(std::uint64_t& state) {
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// The value of an m=<count> field, a whole number from 1 up, or 0 when the field is
// something else
double multiplier_of(const std::string& field) {
    std::string text = lower(field);
    if (text.rfind("m=", 0) != 0) return 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str() + 2, &end);
    if (end == text.c_str() + 2 || *end != '\0' || !(value >= 1) || value > 1e6 || value != std::floor(value))
        throw std::runtime_error("unreadable multiplier '" + field + "'");
    return value;
}

// Element fields with the instance's multiplier folded into the element's own m
std::string multiplied(const std::vector<std::string>& fields, size_t first, double multiplier) {
    std::string text;
    double own = 1;
    for (size_t i = first; i < fields.size(); ++i) {
        double m = multiplier_of(fields[i]);
        if (m > 0) own = m;
        else text += " " + fields[i];
    }
    if (own * multiplier != 1) text += " m=" + number(own * multiplier);
    return text;
}

struct Expander {
    const std::map<std::string, std::shared_ptr<Subcircuit>>& top;
    const Draw& draw;
    std::string out;

    std::string node(const std::map<std::string, std::string>& ports, const std::string& prefix,
                     const std::string& name) {
        std::string key = lower(name);
        if (key == "0" || key == "gnd") return "0";
        auto found = ports.find(key);
        if (found != ports.end()) return found->second;
        return prefix + key;
    }

    void expand(const Subcircuit& cell, const std::vector<std::string>& actual, const std::string& prefix,
                const std::string& draw_prefix, double multiplier) {
        std::map<std::string, std::string> ports;
        for (size_t i = 0; i < cell.ports.size(); ++i) ports[cell.ports[i]] = actual[i];

        for (const std::string& line : cell.lines) {
            std::vector<std::string> tokens = split(line);
            std::string name = lower(tokens[0]);
            char kind = name[0];
            if (kind == 'x') {
                instance(tokens, &cell, [&](const std::string& n) { return node(ports, prefix, n); },
                         prefix + name + ".", draw_prefix + name + ".", multiplier);
            } else if (kind == 'n') {
                if (tokens.size() < 6) throw std::runtime_error("transistor with too few fields: " + line);
                std::string text = "N." + prefix + name;
                for (int i = 1; i <= 4; ++i) text += " " + node(ports, prefix, tokens[i]);
                for (size_t i = 5; i < tokens.size(); ++i)
                    if (lower(tokens[i]).rfind("delvtrand", 0) == 0)
                        throw std::runtime_error("a cell sets its own delvtrand: " + line);
                text += multiplied(tokens, 5, multiplier);
                if (draw.seed != 0)
                    text += " delvtrand=" + number(draw.sigma_v * draw_normal(draw.seed, draw_prefix + name));
                out += text + "\n";
            } else if (kind == 'r' || kind == 'c') {
                if (tokens.size() < 4) throw std::runtime_error("element with too few fields: " + line);
                std::string text = std::string(1, static_cast<char>(std::toupper(kind))) + "." + prefix + name;
                for (int i = 1; i <= 2; ++i) text += " " + node(ports, prefix, tokens[i]);
                out += text + multiplied(tokens, 3, multiplier) + "\n";
            } else {
                throw std::runtime_error("element the flattener does not know, in " + cell.name + ": " + line);
            }
        }
    }

    template <typename NodeOf>
    void instance(std::vector<std::string> tokens, const Subcircuit* scope, NodeOf node_of,
                  const std::string& prefix, const std::string& draw_prefix, double multiplier) {
        if (tokens.size() > 2 && multiplier_of(tokens.back()) > 0) {
            if (draw.seed != 0)
                throw std::runtime_error(tokens[0] + " has a multiplier, which a mismatch draw cannot give");
            multiplier *= multiplier_of(tokens.back());
            tokens.pop_back();
        }
        std::string name = lower(tokens.back());
        if (tokens.size() < 2 || name.find('=') != std::string::npos)
            throw std::runtime_error("subcircuit parameters are not supported: " + tokens[0]);
        const Subcircuit* cell = find(top, scope, name);
        if (!cell) throw std::runtime_error("unknown subcircuit " + name + " in " + tokens[0]);
        std::vector<std::string> actual;
        for (size_t i = 1; i + 1 < tokens.size(); ++i) actual.push_back(node_of(tokens[i]));
        if (actual.size() != cell->ports.size())
            throw std::runtime_error(tokens[0] + " gives " + std::to_string(actual.size()) + " nodes to " +
                                     name + ", which has " + std::to_string(cell->ports.size()));
        expand(*cell, actual, prefix, draw_prefix, multiplier);
    }
};

}  // namespace

double draw_normal(std::uint64_t seed, const std::string& path) {
    // FNV-1a of the path, mixed with the seed
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (unsigned char c : lower(path)) hash = (hash ^ c) * 0x100000001b3ULL;
    std::uint64_t state = hash ^ (seed * 0xd1b54a32d192ed03ULL);
    double u1 = (static_cast<double>(splitmix(state) >> 11) + 0.5) * 0x1.0p-53;
    double u2 = static_cast<double>(splitmix(state) >> 11) * 0x1.0p-53;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

SubcircuitLibrary::SubcircuitLibrary() = default;
SubcircuitLibrary::~SubcircuitLibrary() = default;

void SubcircuitLibrary::add_file(const std::string& path) { add_text(read_text(path), path); }

void SubcircuitLibrary::add_text(const std::string& text, const std::string& source) {
    std::vector<std::shared_ptr<Subcircuit>> open;
    for (const std::string& line : logical_lines(text)) {
        std::vector<std::string> tokens = split(line);
        std::string word = lower(tokens[0]);
        if (word == ".subckt") {
            if (tokens.size() < 2) throw std::runtime_error(source + ": .subckt without a name");
            auto cell = std::make_shared<Subcircuit>();
            cell->name = lower(tokens[1]);
            for (size_t i = 2; i < tokens.size(); ++i) {
                if (tokens[i].find('=') != std::string::npos || lower(tokens[i]) == "params:")
                    throw std::runtime_error(source + ": subcircuit parameters are not supported in " + cell->name);
                cell->ports.push_back(lower(tokens[i]));
            }
            auto& scope = open.empty() ? top_ : open.back()->nested;
            if (scope.count(cell->name)) throw std::runtime_error(source + ": " + cell->name + " defined twice");
            cell->parent = open.empty() ? nullptr : open.back().get();
            scope[cell->name] = cell;
            open.push_back(cell);
        } else if (word == ".ends") {
            if (open.empty()) throw std::runtime_error(source + ": .ends without .subckt");
            open.pop_back();
        } else if (word == ".include" || word == ".inc") {
            if (!open.empty()) throw std::runtime_error(source + ": .include inside a subcircuit");
            add_file(include_path(line, source));
        } else if (open.empty()) {
            throw std::runtime_error(source + ": line outside a subcircuit: " + line);
        } else if (word[0] == '.') {
            throw std::runtime_error(source + ": control line inside " + open.back()->name + ": " + line);
        } else {
            open.back()->lines.push_back(line);
        }
    }
    if (!open.empty()) throw std::runtime_error(source + ": .subckt " + open.back()->name + " has no .ends");
}

bool SubcircuitLibrary::has(const std::string& name) const { return top_.count(lower(name)) != 0; }

void SubcircuitLibrary::add_merged(const std::string& cell, const std::string& name,
                                   const std::map<std::string, std::string>& ties) {
    auto found = top_.find(lower(cell));
    if (found == top_.end()) throw std::runtime_error("no subcircuit " + cell + " to merge");
    if (top_.count(lower(name))) throw std::runtime_error(name + " is defined already");
    const Subcircuit& source = *found->second;
    std::map<std::string, std::string> tie;
    for (const auto& [from, to] : ties) {
        for (const std::string& port : {lower(from), lower(to)})
            if (std::find(source.ports.begin(), source.ports.end(), port) == source.ports.end())
                throw std::runtime_error(port + " is not a port of " + source.name);
        tie[lower(from)] = lower(to);
    }

    auto merged = std::make_shared<Subcircuit>();
    merged->name = lower(name);
    merged->ports = source.ports;
    merged->nested = source.nested;
    std::vector<std::string> keys;
    std::map<std::string, std::pair<size_t, int>> instances;
    for (const std::string& line : source.lines) {
        std::vector<std::string> tokens = split(line);
        if (lower(tokens[0])[0] != 'x') {
            merged->lines.push_back(line);
            continue;
        }
        if (lower(tokens.back()).rfind("m=", 0) == 0)
            throw std::runtime_error("an instance in " + source.name + " has its own multiplier: " + line);
        std::string key;
        for (size_t i = 1; i < tokens.size(); ++i) {
            std::string net = lower(tokens[i]);
            auto to = tie.find(net);
            key += " " + (to == tie.end() ? net : to->second);
        }
        auto known = instances.find(key);
        if (known != instances.end()) {
            ++known->second.second;
            continue;
        }
        instances[key] = {merged->lines.size(), 1};
        merged->lines.push_back(line);
    }
    for (const auto& [key, place] : instances)
        if (place.second > 1) merged->lines[place.first] += " m=" + std::to_string(place.second);
    top_[merged->name] = merged;
}

std::string flatten_deck(const SubcircuitLibrary& library, const std::string& deck, const Draw& draw) {
    Expander expander{library.top_, draw, {}};
    std::istringstream input(deck);
    std::string line, pending;
    std::vector<std::string> raw;
    while (std::getline(input, line)) raw.push_back(line);

    // X lines with their continuations, everything else as written
    for (size_t i = 0; i < raw.size(); ++i) {
        size_t first = raw[i].find_first_not_of(" \t");
        bool instance = first != std::string::npos && (raw[i][first] == 'X' || raw[i][first] == 'x');
        if (!instance) {
            expander.out += raw[i] + "\n";
            continue;
        }
        std::string joined = raw[i];
        while (i + 1 < raw.size()) {
            size_t next = raw[i + 1].find_first_not_of(" \t");
            if (next == std::string::npos || raw[i + 1][next] != '+') break;
            joined += " " + raw[++i].substr(next + 1);
        }
        std::vector<std::string> lines = logical_lines(joined);
        if (lines.size() != 1) throw std::runtime_error("cannot read instance line: " + joined);
        std::vector<std::string> tokens = split(lines[0]);
        std::string name = lower(tokens[0]);
        auto alias = draw.alias.find(name);
        std::string draw_prefix = (alias == draw.alias.end() ? name : lower(alias->second)) + ".";
        expander.out += "* " + name + " flattened\n";
        expander.instance(tokens, nullptr, [](const std::string& n) { return lower(n); }, name + ".", draw_prefix, 1);
    }
    return expander.out;
}

std::string merge_parallel_transistors(const std::string& deck) {
    // top-level transistors by their nodes, model and parameters, with their multipliers
    struct Line {
        std::string text, key;
    };
    std::vector<Line> lines;
    std::map<std::string, double> total;
    std::istringstream input(deck);
    std::string raw;
    bool control = false, subcircuit = false, device = false;
    if (std::getline(input, raw)) lines.push_back({raw, ""});  // the title
    while (std::getline(input, raw)) {
        std::vector<std::string> tokens = split(raw.substr(0, raw.find('$')));
        std::string word = tokens.empty() ? "" : lower(tokens[0]);
        if (device && !word.empty() && word[0] == '+')
            throw std::runtime_error("a transistor line goes on over a continuation: " + lines.back().text);
        if (word == ".control") control = true;
        if (word == ".endc") control = false;
        if (word == ".subckt") subcircuit = true;
        if (word == ".ends") subcircuit = false;
        device = !control && !subcircuit && !word.empty() && word[0] == 'n';
        if (!device) {
            lines.push_back({raw, ""});
            continue;
        }

        if (tokens.size() < 6) throw std::runtime_error("transistor with too few fields: " + raw);
        Line line{tokens[0], ""};
        double multiplier = 1;
        for (size_t i = 1; i < tokens.size(); ++i) {
            double m = multiplier_of(tokens[i]);
            if (m > 0) {
                multiplier = m;
                continue;
            }
            line.text += " " + tokens[i];
            line.key += " " + lower(tokens[i]);
        }
        total[line.key] += multiplier;
        lines.push_back(line);
    }

    // each device once, where it first stood
    std::string text;
    std::map<std::string, bool> written;
    for (const Line& line : lines) {
        if (line.key.empty()) {
            text += line.text + "\n";
        } else if (!written[line.key]) {
            written[line.key] = true;
            double m = total[line.key];
            text += line.text + (m != 1 ? " m=" + number(m) : "") + "\n";
        }
    }
    return text;
}

}  // namespace collevel
