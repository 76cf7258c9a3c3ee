// Arcs and pins of the written Liberty
#include "characterise/arcs.h"

namespace vetrace::characterise {

liberty::TimingTables arc_header(const Mode& mode, ArcKind arc) {
  const pad::ArcSpec& spec = pad::arc_spec(mode, arc);
  liberty::TimingTables timing;
  timing.related_pin = spec.related_liberty;
  timing.timing_type = spec.timing_type;
  timing.timing_sense = spec.timing_sense;
  timing.when = spec.when;
  timing.sdf_cond = spec.sdf_cond;
  return timing;
}

std::string arc_title(const std::string& cell, const Mode& mode, ArcKind arc) {
  auto timing = arc_header(mode, arc);
  return cell + " " + timing.related_pin + "->PAD " + timing.timing_type + " " + mode.name;
}

std::vector<liberty::PinDescription> pad_pins(const Pad& pad) {
  std::vector<liberty::PinDescription> pins;
  for (const auto& port : pad.ports) pins.push_back({port.liberty, port.direction, port.power, port.ground});
  return pins;
}

std::vector<std::pair<std::string, double>> pad_supplies(const Pad& pad, const Corner& corner) {
  std::vector<std::pair<std::string, double>> supplies;
  for (const auto& supply : pad.supplies) supplies.push_back({supply.name, level_volts(corner, supply.level)});
  return supplies;
}

}  // namespace vetrace::characterise
