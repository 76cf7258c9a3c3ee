// Bit-level path model
#include "verilog/path_model.h"

namespace vetrace::verilog {

const std::array<const char*, transition_count> transition_names = {"01", "10", "0Z", "Z1", "1Z", "Z0"};

namespace {

Triple triple_of(const DelayValue& value, std::size_t position, std::size_t count, const Location& where) {
  if (!value.constant)
    throw ParseError(where, "delay value " + std::to_string(position + 1) + " of " + std::to_string(count) +
                                " is not a constant");
  return {value.min_value, value.typ_value, value.max_value};
}

// Bits of a term from msb toward lsb
void add_bits(const Module& module, const PathTerm& term, std::vector<std::string>& bits) {
  int msb = term.msb;
  int lsb = term.lsb;
  if (!term.has_select) {
    auto range = module.range(term.name);
    if (!range) {
      bits.push_back(term.name);
      return;
    }
    msb = range->first;
    lsb = range->second;
  }
  int step = msb >= lsb ? -1 : 1;
  for (int index = msb;; index += step) {
    bits.push_back(term.name + "[" + std::to_string(index) + "]");
    if (index == lsb) break;
  }
}

std::vector<std::string> term_bits(const Module& module, const std::vector<PathTerm>& terms) {
  std::vector<std::string> bits;
  for (const PathTerm& term : terms) add_bits(module, term, bits);
  return bits;
}

std::string terms_text(const std::vector<PathTerm>& terms) {
  std::string text;
  for (std::size_t index = 0; index < terms.size(); index++) text += (index ? ", " : "") + terms[index].text();
  return text;
}

}  // namespace

SixDelays expand_six(const std::vector<DelayValue>& values, const Location& where) {
  std::size_t count = values.size();
  if (count != 1 && count != 2 && count != 3 && count != 6 && count != 12)
    throw ParseError(where, std::to_string(count) + " delay values; a path takes 1, 2, 3, 6 or 12");

  // Check every value, all twelve included
  std::vector<Triple> given;
  for (std::size_t position = 0; position < count; position++)
    given.push_back(triple_of(values[position], position, count, where));

  // Fill the slots 01, 10, 0Z, Z1, 1Z, Z0
  if (count == 1) return {given[0], given[0], given[0], given[0], given[0], given[0]};
  if (count == 2) return {given[0], given[1], given[0], given[0], given[1], given[1]};
  if (count == 3) return {given[0], given[1], given[2], given[0], given[2], given[1]};
  return {given[0], given[1], given[2], given[3], given[4], given[5]};
}

PathModel expand_paths(const Module& module) {
  PathModel model;
  for (std::size_t index = 0; index < module.paths.size(); index++) {
    const Path& path = module.paths[index];
    std::vector<std::string> sources = term_bits(module, path.sources);
    std::vector<std::string> destinations = term_bits(module, path.destinations);
    SixDelays delays = expand_six(path.values, path.location);

    auto add_arc = [&](const std::string& source, const std::string& destination) {
      Arc arc;
      arc.source = source;
      arc.destination = destination;
      arc.edge = path.edge;
      arc.kind = path.kind;
      arc.condition = path.condition;
      arc.values = path.values;
      arc.delays = delays;
      arc.location = path.location;
      arc.path_index = index;
      model.arcs.push_back(std::move(arc));
    };

    // Join every source bit to every destination bit
    if (path.connection == Connection::Full) {
      for (const std::string& source : sources)
        for (const std::string& destination : destinations) add_arc(source, destination);
      continue;
    }

    // Join bit k to bit k, or report the mismatch
    if (sources.size() != destinations.size()) {
      Finding finding;
      finding.rule = "parallel_width";
      finding.module = module.name;
      finding.location = path.location;
      finding.message = "parallel path from " + terms_text(path.sources) + " (" + std::to_string(sources.size()) +
                        " bits) to " + terms_text(path.destinations) + " (" + std::to_string(destinations.size()) +
                        " bits) joins unequal widths and gives no arcs";
      model.findings.push_back(std::move(finding));
      continue;
    }
    for (std::size_t bit = 0; bit < sources.size(); bit++) add_arc(sources[bit], destinations[bit]);
  }
  return model;
}

}  // namespace vetrace::verilog
