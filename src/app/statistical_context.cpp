#include <algorithm>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

const char* const kSideNames[2] = {"early", "late"};

std::string csv_text(const std::string& text) {
  if (text.find_first_of(",\"\n") != std::string::npos) throw std::invalid_argument("'" + text + "' cannot go into a CSV field");
  return text;
}

double value_of(const EdgeResult& edge, bool slew) { return slew ? edge.slew : edge.delay; }

// RUNNER

std::string Runner::problem(const std::string& tag) const {
  auto found = problems_.find(tag);
  return found == problems_.end() ? std::string() : ": " + found->second;
}

Runs Runner::operator()(const std::string& name, std::vector<PointSpec> pending, std::set<std::string>& failed) {
  std::map<std::string, std::string> last_problem;
  std::map<std::string, int> doublings;  // of each spec's window
  Runs results;
  auto run = [&](const std::string& session_name, const std::vector<PointSpec>& specs) {
    transients_ += specs.size();
    sim::Measurements found = run_.session(session_name, specs, false);
    std::vector<PointSpec> again;
    for (const auto& spec : specs) {
      results[spec.tag] = run_.read(spec, found);
      if (sim::all_ok(results[spec.tag])) continue;
      again.push_back(spec);
      const auto& edges = results[spec.tag];
      for (size_t e = 0; e < edges.size(); ++e)
        if (!edges[e].ok) {
          last_problem[spec.tag] =
              "edge " + std::to_string(e) + ": " + edges[e].problem + " (" + run_.deck_path(session_name) + ")";
          break;
        }
    }
    return again;
  };
  auto unsettled = [&](const PointSpec& spec, bool only) {
    bool any = false, other = false;
    for (const auto& edge : results[spec.tag]) {
      if (edge.ok) continue;
      bool late = edge.problem.rfind("output not settled by the window end", 0) == 0;
      any = any || late;
      other = other || !late;
    }
    return only ? any && !other : any;
  };

  // RETRIES
  // A run whose only fault is an output that has not settled needs a longer window, not a looser
  // tolerance, so it goes straight to the window doublings.
  std::vector<PointSpec> late;
  for (int rung = 0; rung <= limits_.retry_rungs && !pending.empty(); ++rung) {
    for (auto& spec : pending) {
      if (rung == 1) {
        spec.method = "gear abstol=1e-10 chgtol=1e-16";
        spec.window *= 2;
        ++doublings[spec.tag];
      }
      if (rung == 2) spec.max_step /= 2;
    }
    std::vector<PointSpec> again = run(name + (rung ? "_retry" + std::to_string(rung) : ""), pending);
    pending.clear();
    for (const auto& spec : again) (unsettled(spec, true) ? late : pending).push_back(spec);
  }
  pending.insert(pending.end(), late.begin(), late.end());

  // WINDOW DOUBLINGS
  // A shift of 3 sigma near threshold can slow an edge past twice its typical window, so a run
  // whose output has not settled by the window end doubles its window again, up to the scouts'
  // count of doublings.
  for (int round = 1; !pending.empty(); ++round) {
    std::vector<PointSpec> longer, kept;
    for (auto spec : pending) {
      if (!unsettled(spec, false) || doublings[spec.tag] >= limits_.window_doublings) {
        kept.push_back(spec);
        continue;
      }
      spec.window *= 2;
      ++doublings[spec.tag];
      longer.push_back(spec);
    }
    if (longer.empty()) break;
    std::string session_name = name + "_window" + std::to_string(round);
    std::vector<PointSpec> again = run(session_name, longer);
    for (const auto& spec : again)
      last_problem[spec.tag] = "still failing with " + std::to_string(1 << doublings[spec.tag]) +
                               " times the window (" + run_.deck_path(session_name) + ")";
    kept.insert(kept.end(), again.begin(), again.end());
    pending = kept;
  }
  for (const auto& spec : pending) {
    failed.insert(spec.tag);
    problems_[spec.tag] = last_problem[spec.tag];
  }
  return results;
}

// CONTEXT

namespace {

std::vector<ArcTable> arc_tables(const GridRun& grid) {
  const sim::ArcSession& run = grid.run;
  std::vector<ArcTable> tables;
  for (size_t p = 0; p < grid.typical.pins.size(); ++p) {
    const liberty::PinData& pin = grid.typical.pins[p];
    if (pin.timing.empty()) continue;
    size_t output = std::find(run.outputs().begin(), run.outputs().end(), pin.name) - run.outputs().begin();
    const auto& groups = grid.cell.pin(pin.name).timing;
    const auto& sequence = run.sequences()[output];
    for (size_t t = 0; t < pin.timing.size(); ++t) {
      const kit::TimingGroup& written = pin.timing[t].group;
      size_t g = 0;
      while (g < groups.size() && !(groups[g].related_pin == written.related_pin && groups[g].when == written.when &&
                                    groups[g].timing_type == written.timing_type))
        ++g;
      if (g == groups.size())
        throw kit::KitError(grid.cell.name + ": the written group of " + pin.name + " from " + written.related_pin +
                            " is not a timing group of the kit cell");
      for (bool rising : {true, false}) {
        ArcTable table;
        table.pin = p;
        table.timing = t;
        table.sequence = output;
        table.rising = rising;
        for (size_t e = sequence.first; e < sequence.last; ++e)
          if (run.edges()[e].group == g && run.edges()[e].output_rises == rising) table.members.push_back(e - sequence.first);
        if (table.members.empty()) continue;
        for (bool slew : {false, true}) {
          table.slew = slew;
          table.kind = slew ? (rising ? "rise_transition" : "fall_transition") : (rising ? "cell_rise" : "cell_fall");
          table.name = pin.name + " " + written.related_pin + (written.when.empty() ? "" : " (" + written.when + ")") +
                       " " + table.kind;
          tables.push_back(table);
        }
      }
    }
  }
  return tables;
}

}  // namespace

Context::Context(const GridRun& grid_run, const sim::DeviceSigma& sigma, const sim::Limits& limits)
    : grid(grid_run), run(grid_run.run), unit(grid_run.header.seconds_per_time_unit),
      load_unit(grid_run.header.farads_per_load_unit), vdd(grid_run.corner.vdd), runner(grid_run.run, limits) {
  for (const auto& device : run.devices()) device_sigma.push_back(sigma.of(device.polarity, device.fins));
  device_count = device_sigma.size();
  sequences = run.sequences().size();
  tables = arc_tables(grid);
}

double Context::offset(double slew_seconds) const {
  return run.ramp(slew_seconds) * grid.header.input_threshold_rise / 100.0;
}

size_t Context::windows(size_t sequence) const {
  return run.sequences()[sequence].last - run.sequences()[sequence].first;
}

size_t Context::picked(const ArcTable& table, const std::vector<EdgeResult>& edges) const {
  std::vector<double> delays;
  for (size_t e : table.members) delays.push_back(edges[e].delay);
  return table.members[sim::slowest(delays)];
}

const model::Table& Context::typical(const ArcTable& table) const {
  const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
  return table.slew ? (table.rising ? timing.rise_transition : timing.fall_transition)
                    : (table.rising ? timing.cell_rise : timing.cell_fall);
}

std::string Context::arc_fields(const ArcTable& table) const {
  const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
  return csv_text(grid.typical.pins[table.pin].name) + "," + csv_text(timing.group.related_pin) + "," +
         csv_text(timing.group.when) + "," + table.kind;
}

}  // namespace racorr::app::statistical
