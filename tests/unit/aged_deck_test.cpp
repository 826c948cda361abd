#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <map>
#include <sstream>

#include "aging/nbti.h"
#include "app/aging_plan.h"
#include "kit/kit.h"
#include "sim/arc_session.h"
#include "sim/cache.h"

namespace fs = std::filesystem;

namespace {

using racorr::app::AgedCell;

constexpr double kPrinted = 1e-9;  // volts; decks print nine significant digits

// NOR3xp33 (L) at TT 0.70 V 25 C, aged by the example constants for 10 years at signal probability 0.5.
struct AgedNor3 {
  explicit AgedNor3(const std::string& build)
      : kit(racorr::kit::Kit::open("asap7")),
        cell(kit.cell("NOR3xp33_ASAP7_75t_L")),
        header(kit.header(racorr::kit::find_flavour("L"), racorr::kit::Process::TT)),
        parameters(racorr::aging::read_nbti(RACORR_SOURCE_DIR "/tests/cases/aging/nbti.toml")),
        aged(racorr::app::plan_aged_cell(kit, cell, corner, parameters, options())),
        settings(aged_settings(build, aged)),
        session(kit, cell, corner, header, settings, limits, report) {}

  static racorr::app::AgingOptions options() {
    racorr::app::AgingOptions options;
    options.on = true;
    return options;
  }
  static racorr::sim::Settings aged_settings(const std::string& build, const AgedCell& aged) {
    racorr::sim::Settings settings = racorr::support::settings_in(build);
    settings.gate_shifts = aged.gate_shifts();
    settings.variant = "aged";
    return settings;
  }

  racorr::kit::Kit kit;
  racorr::kit::Cell cell;
  racorr::kit::Header header;
  racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  racorr::aging::NbtiParameters parameters;
  AgedCell aged;
  racorr::sim::Settings settings;
  racorr::sim::Limits limits;
  racorr::sim::CornerReport report;
  racorr::sim::ArcSession session;
};

// The value of each gate source line of a netlist text, by source name.
std::map<std::string, std::string> source_values(const std::string& text) {
  std::map<std::string, std::string> values;
  std::istringstream input(text);
  std::string line;
  while (std::getline(input, line)) {
    std::istringstream words(line);
    std::string name, a, b, value;
    if ((words >> name >> a >> b >> value) && name.rfind("VTN", 0) == 0) values[name] = value;
  }
  return values;
}

// The points of each "alter @v.x0.<source>[pwl] = [ ... ]" line, by source name.
std::map<std::string, std::vector<double>> pwl_points(const std::string& text) {
  std::map<std::string, std::vector<double>> found;
  std::istringstream input(text);
  std::string line;
  while (std::getline(input, line)) {
    if (line.rfind("alter @v.x0.", 0) != 0) continue;
    std::string source = line.substr(12, line.find('[') - 12);
    std::istringstream words(line.substr(line.find("= [") + 3));
    std::string word;
    while (words >> word && word != "]") {
      double scale = word.back() == 'p' ? 1e-12 : 1;
      if (word.back() == 'p') word.pop_back();
      found[source].push_back(std::stod(word) * scale);
    }
  }
  return found;
}

TEST(AgedDeck, ShiftsGoToPmosOnly) {
  std::string folder = racorr::support::temp_folder("aged_plan");
  AgedNor3 nor3(folder);
  double seconds = 10 * racorr::aging::kSecondsPerYear;
  ASSERT_EQ(nor3.aged.devices.size(), 6u);
  for (const auto& device : nor3.aged.devices) {
    if (device.polarity == 'p') {
      EXPECT_DOUBLE_EQ(device.duty, 0.5) << device.name;
      EXPECT_DOUBLE_EQ(device.shift, racorr::aging::aged_shift(nor3.parameters, seconds, 0.7, 298.15, 0.5)) << device.name;
      EXPECT_GT(device.shift, 0.02) << device.name;
    } else {
      EXPECT_EQ(device.shift, 0.0) << device.name;
    }
  }
  EXPECT_EQ(nor3.aged.gate_shifts().size(), 3u);
  fs::remove_all(folder);
}

// Source by source: the written netlist holds every PMOS gate source at its aged shift and every
// NMOS source at 0, and each shifted transient adds the aged shift to a PMOS source's random shift
// in every window while an NMOS source carries its random shift alone.
TEST(AgedDeck, EverySourceCarriesItsOwnShift) {
  std::string folder = racorr::support::temp_folder("aged_deck");
  AgedNor3 nor3(folder);
  EXPECT_NE(nor3.session.folder().find("/run/aged/L/tt_0p70v_25c/"), std::string::npos) << nor3.session.folder();
  std::string written = racorr::sim::file_text(nor3.session.folder() + "/cell.sp");
  EXPECT_EQ(written, nor3.aged.netlist);
  std::map<std::string, std::string> values = source_values(written);
  ASSERT_EQ(values.size(), 6u);
  const auto& devices = nor3.session.devices();
  for (size_t k = 0; k < devices.size(); ++k) {
    double expected = devices[k].polarity == 'p' ? nor3.aged.devices[k].shift : 0.0;
    EXPECT_NEAR(std::stod(values.at(devices[k].gate_source)), expected, kPrinted) << devices[k].gate_source;
  }

  racorr::sim::PointSpec spec{"aged", 20e-12, 2.88e-15, 0, 1e-9, 1e-12};
  auto [first, last] = nor3.session.measured(spec);
  for (size_t w = 0; w < last - first; ++w) {
    std::vector<double> row;
    for (size_t k = 0; k < devices.size(); ++k) row.push_back(1e-3 * (k + 1) * (w % 2 ? -1.0 : 1.0));
    spec.shifts.push_back(row);
  }
  std::map<std::string, std::vector<double>> points = pwl_points(nor3.session.transient(spec));
  ASSERT_EQ(points.size(), devices.size());
  for (size_t k = 0; k < devices.size(); ++k) {
    std::string source = devices[k].gate_source;
    for (auto& c : source) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    const std::vector<double>& pwl = points.at(source);
    double base = devices[k].polarity == 'p' ? nor3.aged.devices[k].shift : 0.0;
    ASSERT_EQ(pwl.size(), 4 + 4 * (spec.shifts.size() - 1)) << source;
    EXPECT_NEAR(pwl[1], base, kPrinted) << source;  // at the operating point
    for (size_t w = 0; w < spec.shifts.size(); ++w)
      EXPECT_NEAR(pwl[3 + 4 * w], base + spec.shifts[w][k], kPrinted) << source << " window " << w;
  }

  // A run with no shift alters no source, so every source keeps its netlist value.
  racorr::sim::PointSpec plain{"plain", 20e-12, 2.88e-15, 0, 1e-9, 1e-12};
  EXPECT_TRUE(pwl_points(nor3.session.transient(plain)).empty());
  fs::remove_all(folder);
}

TEST(AgedDeck, ShiftOfAnUnknownDeviceIsAnError) {
  std::string folder = racorr::support::temp_folder("aged_unknown");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  racorr::kit::Cell cell = kit.cell("INVx1_ASAP7_75t_L");
  racorr::kit::Header header = kit.header(racorr::kit::find_flavour("L"), racorr::kit::Process::TT);
  racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  racorr::sim::Settings settings = racorr::support::settings_in(folder);
  settings.gate_shifts = {{"N7", 0.03}};
  racorr::sim::Limits limits;
  racorr::sim::CornerReport report;
  std::string message = racorr::support::message_of<racorr::kit::KitError>(
      [&] { racorr::sim::ArcSession(kit, cell, corner, header, settings, limits, report); });
  EXPECT_NE(message.find("N7"), std::string::npos) << message;
  EXPECT_NE(message.find("INVx1_ASAP7_75t_L"), std::string::npos) << message;
  fs::remove_all(folder);
}

}  // namespace
