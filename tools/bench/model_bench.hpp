// collevel_bench model: the link model on its own corner's block terms
#pragma once
#include <map>
#include <string>

#include "characterise.hpp"
#include "draw.hpp"
#include "model_terms.hpp"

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

// The model with every measured term on one mismatch draw: the block terms, the input
// files in folder and the run of build/model/collevel_model there
struct FullModel {
    std::string folder;
    DrawMeasure draw;
    double threshold_cm = 0;
    PulseResponse pulse;
    FrontEndSupply front;
    double pole = 0;
    ClockedFront clocked;
    Sensitivity sensitivity;
    ModelTerms terms;
    double k_g = 0, k_os = 0, k_tau = 0, droop = 0, load = 0;
    int exit_code = 0;  // 3 when either bring-up stopped short of TRACK
    BringUp bring_up;
    std::map<std::string, double> figures;
};

// params.txt of the full model. Throws on a term that is not a number or a sensitivity
// that is not positive.
std::string full_model_parameters(const std::string& corner, double vdd, const FullModel& model);

// Throws unless model.txt says that the model read the CTLE curve and the supply tables.
void check_full_terms(const std::string& model_text);

// Characterises every term at the corner on draw `seed` (its decks in the corner folder's
// own subfolders), writes the inputs in folder and runs the model there. Throws when a
// deck or the model fails; a bring-up short of TRACK returns with exit_code 3.
FullModel run_full_model(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& folder);

int model_bench();

}  // namespace collevel
