// collevel_bench model: the link model on its own corner's block terms
#pragma once
#include <map>
#include <string>

namespace collevel {

// Figures that the model bench takes from the model's model.txt, in print order
extern const char* const model_figures[8];

// Reads model.txt and throws when any of model_figures is missing.
std::map<std::string, double> read_model_figures(const std::string& path);

// How the model's bring-up and its ripple run ended, from model.txt
struct BringUp {
    std::string final_state;
    std::string ripple_final_state;
};

// Reads both final states and throws when either is missing.
BringUp read_bring_up(const std::string& path);

// settle_words as the bench prints it. A bring-up that stopped short of TRACK never
// settled, so the whole run's length stands for it and the row fails by its value.
double settle_figure(const BringUp& bring_up, double settle_words, double run_words);

int model_bench();

}  // namespace collevel
