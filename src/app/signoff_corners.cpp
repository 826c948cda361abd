#include "app/signoff_corners.h"

#include <sstream>

#include "sim/deck.h"

namespace racorr::app {

std::string signoff_corners(const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                            const std::vector<std::string>& cells) {
  std::ostringstream out;
  out << "# Written by racorr char for flavour " << flavour << "; rerun it rather than editing this file.\n\n";
  out << "[library]\ncells = [";
  for (size_t i = 0; i < cells.size(); ++i) out << (i ? ", " : "") << "\"" << cells[i] << "\"";
  out << "]\n";
  for (const auto& item : libraries) {
    out << "\n[[corner]]\n"
        << "name = \"" << item.corner.name << (item.view == "typical" ? "" : "_" + item.view) << "\"\n"
        << "process = \"" << kit::process_name(item.corner.process) << "\"\n"
        << "vdd = " << sim::number(item.corner.vdd) << "\n"
        << "temp = " << sim::number(item.corner.temperature) << "\n"
        << "lib = [\"" << item.lib_path << "\"]\n";
  }
  return out.str();
}

std::string aged_signoff_corners(const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                                 const std::vector<std::string>& cells, const std::string& netlist,
                                 const std::string& unlike_kit) {
  std::ostringstream out;
  out << "# Written by racorr age for flavour " << flavour << "; rerun it rather than editing this file.\n\n";
  out << "[library]\ncells = [";
  for (size_t i = 0; i < cells.size(); ++i) out << (i ? ", " : "") << "\"" << cells[i] << "\"";
  out << "]\nnetlist = \"" << netlist << "\"\n";
  for (const auto& item : libraries) {
    out << "\n[[corner]]\n"
        << "name = \"" << item.corner.name << "\"\n"
        << "process = \"" << kit::process_name(item.corner.process) << "\"\n"
        << "vdd = " << sim::number(item.corner.vdd) << "\n"
        << "temp = " << sim::number(item.corner.temperature) << "\n"
        << "lib = [\"" << item.lib_path << "\"]\n"
        << "unlike_kit = \"" << unlike_kit << "\"\n";
  }
  return out.str();
}

}  // namespace racorr::app
