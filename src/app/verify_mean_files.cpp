#include "app/verify_checks.h"

#include <tuple>

#include "app/statistical.h"

namespace racorr::app {

namespace {

using csv::RowReader;

const char* kMonteCarloHeader =
    "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,cv_mean_error,"
    "cv_sigma,model_mean,model_sigma,late";
const char* kMeanCheckHeader = "pin,related_pin,when,table,point,slew,load,samples,failed,plain_mean,cv_mean,cv_mean_error";
const char* kMeanPlaybackHeader = "pin,related_pin,when,table,point,slew,load,typical,model_mean";
const std::vector<std::string> kRoles = {"reference", "pair"};

void check_counts(RowReader& reader, size_t samples, size_t failed) {
  if (samples == 0) reader.problem("samples is 0");
  if (failed > samples)
    reader.problem("failed " + std::to_string(failed) + " is more than samples " + std::to_string(samples));
}

}  // namespace

// PATHS AND READERS

std::string monte_carlo_path(const std::string& build, const std::string& flavour, const std::string& corner,
                             const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".mc.csv");
}

MonteCarloFile read_monte_carlo(const std::string& path, const std::string& cell) {
  return csv::read_file<MonteCarloFile>(path, cell, parse_monte_carlo);
}

std::string mean_playback_path(const std::string& build, const std::string& flavour, const std::string& corner,
                               const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".meanplayback.csv");
}

MeanPlaybackFile read_mean_playback(const std::string& path, const std::string& cell) {
  return csv::read_file<MeanPlaybackFile>(path, cell, parse_mean_playback);
}

std::string mean_check_path(const std::string& build, const std::string& flavour, const std::string& corner,
                            const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".meancheck.csv");
}

MeanCheckFile read_mean_check(const std::string& path, const std::string& cell) {
  return csv::read_file<MeanCheckFile>(path, cell, parse_mean_check);
}

// MONTE CARLO FILES

MonteCarloFile parse_monte_carlo(std::istream& input, const std::string& path, const std::string& cell) {
  return csv::parse_rows<MonteCarloFile>(input, path, kMonteCarloHeader, [&](RowReader& reader, MonteCarloRow& row) {
    row.role = reader.text(0);
    row.arc = {cell, reader.text(2), reader.text(3), reader.text(4)};
    row.table = reader.text(5);
    if (!csv::contains(kRoles, row.role)) reader.problem("'" + row.role + "' is not a role (reference or pair)");
    csv::check_arc_fields(reader, row.arc, row.table);
    row.seed = static_cast<long long>(reader.count(1));
    row.samples = reader.count(6);
    row.failed = reader.count(7);
    row.typical = reader.number(8);
    row.plain_mean = reader.number(9);
    row.plain_sigma = reader.not_negative(10);
    row.cv_mean = reader.number(11);
    row.cv_mean_error = reader.not_negative(12);
    row.cv_sigma = reader.optional_number(13);
    if (row.cv_sigma && !(*row.cv_sigma > 0) && reader.good())
      reader.problem("cv_sigma '" + reader.text(13) + "' is not positive, where an estimate that is not is left empty");
    row.model_mean = reader.number(14);
    row.model_sigma = reader.not_negative(15);
    row.late = reader.optional_number(16);
    check_counts(reader, row.samples, row.failed);
    return std::make_tuple(row.role, row.arc, row.table);
  });
}

// MEAN PLAY-BACK FILES

MeanPlaybackFile parse_mean_playback(std::istream& input, const std::string& path, const std::string& cell) {
  auto read_row = [&](RowReader& reader, MeanPlaybackRow& row) {
    csv::read_point_fields(reader, row, cell, kPlaybackPointNames, "play-back point");
    row.typical = reader.number(7);
    row.model_mean = reader.number(8);
    return std::make_tuple(row.arc, row.table, row.point);
  };
  return csv::parse_rows<MeanPlaybackFile>(input, path, kMeanPlaybackHeader, read_row);
}

// MEAN CHECK FILES

MeanCheckFile parse_mean_check(std::istream& input, const std::string& path, const std::string& cell) {
  return csv::parse_rows<MeanCheckFile>(input, path, kMeanCheckHeader, [&](RowReader& reader, MeanCheckRow& row) {
    csv::read_point_fields(reader, row, cell, kMeanCheckPointNames, "mean check point");
    row.samples = reader.count(7);
    row.failed = reader.count(8);
    row.plain_mean = reader.number(9);
    row.cv_mean = reader.number(10);
    row.cv_mean_error = reader.not_negative(11);
    check_counts(reader, row.samples, row.failed);
    return std::make_tuple(row.arc, row.table, row.point);
  });
}

}  // namespace racorr::app
