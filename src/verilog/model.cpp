// Verilog module model
#include "verilog/model.h"

namespace vetrace::verilog {

std::string Location::text() const {
  return file + ":" + std::to_string(line) + ":" + std::to_string(column);
}

ParseError::ParseError(const Location& where, const std::string& text)
    : std::runtime_error(where.text() + ": " + text), location(where), message(text) {}

std::string edge_name(Edge edge) {
  switch (edge) {
    case Edge::Posedge: return "posedge";
    case Edge::Negedge: return "negedge";
    case Edge::Edge: return "edge";
    case Edge::None: break;
  }
  return "";
}

int Port::width() const { return has_range ? (msb > lsb ? msb - lsb : lsb - msb) + 1 : 1; }

std::string PathTerm::text() const {
  if (!has_select) return name;
  if (msb == lsb) return name + "[" + std::to_string(msb) + "]";
  return name + "[" + std::to_string(msb) + ":" + std::to_string(lsb) + "]";
}

const TimingEvent& TimingCheck::reference() const { return kind == "$setup" ? second : first; }

const TimingEvent& TimingCheck::data() const { return kind == "$setup" ? first : second; }

const Port* Module::port(const std::string& port_name) const {
  for (const Port& candidate : ports)
    if (candidate.name == port_name) return &candidate;
  return nullptr;
}

std::optional<std::pair<int, int>> Module::range(const std::string& net_name) const {
  if (const Port* declared = port(net_name); declared && declared->has_range)
    return std::make_pair(declared->msb, declared->lsb);
  auto found = nets.find(net_name);
  if (found != nets.end() && found->second.has_range) return std::make_pair(found->second.msb, found->second.lsb);
  return std::nullopt;
}

}  // namespace vetrace::verilog
