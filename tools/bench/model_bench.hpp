// collevel_bench model: the link model on its own corner's block terms
#pragma once
#include <map>
#include <string>

namespace collevel {

// Figures that the model bench takes from the model's model.txt, in print order
extern const char* const model_figures[8];

// Reads model.txt and throws when any of model_figures is missing.
std::map<std::string, double> read_model_figures(const std::string& path);

int model_bench();

}  // namespace collevel
