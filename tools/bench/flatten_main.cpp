// collevel_flatten: a deck with its slice flattened and one mismatch draw applied
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "mismatch.hpp"
#include "spice.hpp"

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    collevel::SubcircuitLibrary library;
    collevel::Draw draw;
    std::string deck;
    try {
        for (size_t i = 0; i < args.size(); ++i) {
            const std::string& arg = args[i];
            bool has_value = i + 1 < args.size();
            if (arg == "--library" && has_value) {
                library.add_file(args[++i]);
            } else if (arg == "--seed" && has_value) {
                draw.seed = std::stoull(args[++i]);
            } else if (arg == "--sigma" && has_value) {
                draw.sigma_v = std::stod(args[++i]);
            } else if (arg == "--alias" && has_value) {
                std::string pair = args[++i];
                size_t equals = pair.find('=');
                if (equals == std::string::npos) throw std::runtime_error("--alias takes NAME=PATH");
                draw.alias[pair.substr(0, equals)] = pair.substr(equals + 1);
            } else if (deck.empty() && arg[0] != '-') {
                deck = arg;
            } else {
                throw std::runtime_error("unknown argument " + arg);
            }
        }
        if (deck.empty()) throw std::runtime_error("no deck given");
        std::cout << collevel::flatten_deck(library, collevel::read_text(deck), draw);
    } catch (const std::exception& error) {
        std::cerr << "collevel_flatten: " << error.what() << "\n"
                  << "usage: collevel_flatten [--library FILE]... [--seed N] [--sigma V] [--alias NAME=PATH]... DECK\n";
        return 1;
    }
    return 0;
}
