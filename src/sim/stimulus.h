#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace racorr::sim {

// One related-pin transition under one side state, measured at one output.
struct Edge {
  std::string output;
  size_t group = 0;  // index into the output pin's timing groups
  std::string related;
  bool related_rises = true;
  bool output_rises = true;
  std::map<std::string, bool> side;
};

// Every timing group of the output: its related pin rises and falls under each side state that
// its when allows and that sensitises it. A state whose output moves against the kit's
// timing_sense is an error. A group whose related pin is another output (FAx1's CON to SN) is
// an error unless `skipped` is given, which then receives its index.
std::vector<Edge> plan_edges(const kit::Cell& cell, const std::string& output,
                             std::vector<size_t>* skipped = nullptr);

// Timing groups of the cell whose related pin is another output, named for the report. Such a
// cell is not characterised, because OpenSTA warns on a timing group from an output port and
// ignores the load of a related_output_pin.
std::vector<std::string> groups_from_outputs(const kit::Cell& cell);

std::string describe(const Edge& edge);  // "A rise, B=0 C=1 -> Y fall"

// PWL text for every input: edge k has its window from k*win, the side pins and the related
// pin take their starting levels at the window start and the related pin moves at k*win + win/2.
// Times are ngspice expressions of the parameters win and ramp.
std::map<std::string, std::string> input_waveforms(const kit::Cell& cell, const std::vector<Edge>& edges);

// Index of the largest value; the first one wins a tie.
size_t slowest(const std::vector<double>& delays);

}  // namespace racorr::sim
