#include "app/aging_closed_form.h"

#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

#include "sim/deck.h"

namespace racorr::app {

double effective_shift(const std::vector<double>& unit, double sigma, const std::vector<double>& device_sigma,
                       const std::vector<double>& shifts) {
  if (unit.size() != device_sigma.size() || shifts.size() != device_sigma.size())
    throw std::invalid_argument("effective shift: " + std::to_string(unit.size()) + " direction weights, " +
                                std::to_string(device_sigma.size()) + " device sigmas and " +
                                std::to_string(shifts.size()) + " shifts");
  double sum = 0;
  for (size_t k = 0; k < unit.size(); ++k) {
    if (!(device_sigma[k] > 0)) throw std::invalid_argument("effective shift: a device sigma is not positive");
    sum += unit[k] * shifts[k] / device_sigma[k];
  }
  return sigma * sum;
}

double closed_form_value(double typical, double a, double mu, double vgs, double shift) {
  double headroom = vgs - mu - shift;
  if (!(headroom > 0) || !(vgs - mu > 0)) return std::nan("");
  return typical + a / headroom - a / (vgs - mu);
}

// The entry at a grid point of the table, or not a number where the table has no such point.
double entry_at(const model::Table& table, double slew, double load) {
  auto index = [](const std::vector<double>& axis, double value) {
    for (size_t k = 0; k < axis.size(); ++k)
      if (std::abs(axis[k] - value) <= 1e-9 * std::max(1.0, std::abs(value))) return k;
    return axis.size();
  };
  size_t row = index(table.index_1, slew), column = index(table.index_2, load);
  if (row >= table.values.size() || column >= table.index_2.size()) return std::nan("");
  return table.values[row][column];
}

std::vector<ClosedFormRow> closed_form_rows(const StatisticalResult& fresh, const StatisticalResult& aged,
                                            const std::vector<double>& aged_shifts, double vgs,
                                            double seconds_per_unit) {
  std::map<std::string, const ViewSummary*> aged_arcs;
  for (const auto& item : aged.summaries) aged_arcs[item.arc] = &item;
  auto signed_share = [&](double value, double run) {
    return (value - run) / std::max(0.05 * std::abs(run), 2e-12 / seconds_per_unit);
  };

  std::vector<ClosedFormRow> rows;
  for (const auto& item : fresh.summaries) {
    auto found = aged_arcs.find(item.arc);
    if (found == aged_arcs.end()) throw std::invalid_argument("closed form: the aged run has no arc " + item.arc);
    const ViewSummary& other = *found->second;
    ClosedFormRow row;
    row.arc = item.arc;
    row.fresh_typical = item.reference_value[0];
    // The aged grid can hold more slew points than the fresh one, so its reference point can lie
    // elsewhere; the aged entries are read at the fresh reference point.
    row.aged_typical = entry_at(other.view_tables[0], item.reference_slew, item.reference_load);
    row.aged_late = other.problem[1].empty() ? entry_at(other.view_tables[2], item.reference_slew, item.reference_load)
                                             : std::nan("");
    row.aged_late_problem = other.problem[1];
    row.late_playback = other.playback_error[1];
    row.late_playback_point = other.playback_point[1];
    if (std::isnan(row.aged_typical)) {
      row.problem = "the aged typical table has no grid point at the fresh reference point";
    } else if (!item.has_spread) {
      row.problem = "the fresh table has no spread";
    } else if (!item.alpha) {
      row.problem = "the fresh reference point is outside the alpha = 1 model";
    } else {
      row.shift = effective_shift(item.unit, item.sigma, fresh.device_sigma, aged_shifts);
      row.closed_typical = closed_form_value(item.reference_value[0], item.a, item.mu, vgs, row.shift);
      row.closed_late = closed_form_value(item.reference_value[0], item.a, item.mu, vgs, row.shift + 3 * item.sigma);
      if (std::isnan(row.closed_late)) {
        row.problem = "the aged shift plus 3 sigma reaches the fresh model's pole";
      } else {
        row.typical_error = signed_share(row.closed_typical, row.aged_typical);
        row.late_error = std::isnan(row.aged_late) ? std::nan("") : signed_share(row.closed_late, row.aged_late);
      }
    }
    rows.push_back(row);
  }
  return rows;
}

std::string closed_form_header() {
  return "flavour\tcell\tcorner\tarc\tfresh_typical\taged_typical\taged_change\taged_late\taged_late_playback\t"
         "aged_late_playback_point\teffective_shift_mv\tclosed_typical\tclosed_late\tclosed_typical_error\t"
         "closed_late_error\tnote\n";
}

std::string closed_form_lines(const std::string& flavour, const std::string& cell, const std::string& corner,
                              const std::vector<ClosedFormRow>& rows) {
  std::ostringstream out;
  auto value = [](double number) { return std::isnan(number) ? std::string("none") : sim::number(number); };
  for (const auto& row : rows) {
    bool closed = row.problem.empty();
    out << flavour << "\t" << cell << "\t" << corner << "\t" << row.arc << "\t" << value(row.fresh_typical) << "\t"
        << value(row.aged_typical) << "\t" << value(row.aged_typical - row.fresh_typical) << "\t"
        << value(row.aged_late) << "\t" << (row.late_playback_point.empty() ? "none" : value(row.late_playback))
        << "\t" << (row.late_playback_point.empty() ? "none" : row.late_playback_point) << "\t"
        << (closed ? value(row.shift * 1e3) : "none") << "\t" << (closed ? value(row.closed_typical) : "none") << "\t"
        << (closed ? value(row.closed_late) : "none") << "\t" << (closed ? value(row.typical_error) : "none") << "\t"
        << (closed ? value(row.late_error) : "none") << "\t"
        << (!row.problem.empty() ? row.problem
                                 : row.aged_late_problem.empty() ? "none" : "aged late left out: " + row.aged_late_problem)
        << "\n";
  }
  return out.str();
}

}  // namespace racorr::app
