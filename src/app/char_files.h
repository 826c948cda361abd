#pragma once

#include <ostream>
#include <string>

#include "app/characterise.h"

namespace racorr::app {

// The model, play-back and Monte Carlo files of one cell and corner, into folder.
void write_model_files(const std::string& folder, const std::string& cell, const StatisticalResult& statistics);

// build/report/views.tsv: a row for every table of every cell and corner.
std::string views_header();
void views_report(std::ostream& out, const std::string& flavour, const std::string& cell, const std::string& corner,
                  const TypicalResult& result);

}  // namespace racorr::app
