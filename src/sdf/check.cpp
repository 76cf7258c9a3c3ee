// SDF values against their library and direct runs
#include "sdf/check.h"

#include <map>
#include <set>
#include <sstream>

#include "liberty/writer.h"

namespace vetrace::sdf {

namespace {

// Liberty arc and table of a slot
struct SlotSource {
  std::string timing_type;
  std::string table;
};

SlotSource slot_source(size_t values, int slot) {
  if (values == 2) return {"combinational", slot == rise ? "cell_rise" : "cell_fall"};
  switch (slot) {
    case zero_to_z: return {"three_state_disable", "cell_rise"};
    case z_to_one: return {"three_state_enable", "cell_rise"};
    case one_to_z: return {"three_state_disable", "cell_fall"};
    case z_to_zero: return {"three_state_enable", "cell_fall"};
    default: return {"", ""};
  }
}

std::string number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

}  // namespace

SlotMatch match_slots(const File& file, const liberty::Group& library, const std::string& cell_name) {
  SlotMatch match;
  const liberty::Group* cell = library.find_child("cell", cell_name);
  const liberty::Group* pad = cell ? cell->find_child("pin", "PAD") : nullptr;
  if (!pad) {
    match.failures.push_back("FAILED: the library has no PAD pin of " + cell_name);
    return match;
  }

  // key every PAD arc by related pin, sdf_cond and type
  std::map<std::tuple<std::string, std::string, std::string>, const liberty::Group*> arcs;
  for (const liberty::Group* timing : pad->children_of("timing")) {
    const std::string* related = timing->find_simple("related_pin");
    const std::string* type = timing->find_simple("timing_type");
    const std::string* sdf_cond = timing->find_simple("sdf_cond");
    if (!related || !type) {
      match.failures.push_back("FAILED: " + timing->where() + "a PAD arc without related_pin or timing_type");
      continue;
    }

    // an arc that no kit path covers has no sdf_cond and no slot
    if (!sdf_cond) continue;
    arcs[{*related, liberty::normalise_sdf_cond(*sdf_cond), *type}] = timing;
  }

  // find the arc and table of every filled slot
  std::set<std::pair<const liberty::Group*, std::string>> seen;
  const Cell* sdf_cell = nullptr;
  for (const auto& candidate : file.cells)
    if (candidate.cell_type == cell_name) sdf_cell = &candidate;
  if (!sdf_cell) {
    match.failures.push_back("FAILED: the SDF has no CELL of " + cell_name);
    return match;
  }
  for (const IoPath& path : sdf_cell->paths) {
    if (path.destination != "PAD") {
      match.failures.push_back("FAILED: IOPATH " + path.source + " " + path.destination + " does not end at PAD");
      continue;
    }
    for (size_t slot = 0; slot < path.values.size(); slot++) {
      if (!path.values[slot]) continue;
      std::string label = path.source + "->PAD " + (path.values.size() == 2 ? (slot == rise ? "rise" : "fall")
                                                                             : slot_names[slot]);
      SlotSource source = slot_source(path.values.size(), static_cast<int>(slot));
      auto found = arcs.find({path.source, path.condition, source.timing_type});
      if (source.timing_type.empty() || found == arcs.end()) {
        match.failures.push_back("FAILED: wrong value, " + label + " holds " + number(*path.values[slot]) +
                                 " ns where the library has no " +
                                 (source.timing_type.empty() ? std::string("arc for that slot")
                                                             : source.timing_type + " arc") +
                                 (path.condition.empty() ? "" : " under " + path.condition));
        continue;
      }
      seen.insert({found->second, source.table});
      const std::string* when = found->second->find_simple("when");
      match.values.push_back(
          SlotValue{label, source.timing_type, when ? *when : "", source.table, *path.values[slot], path.condition});
    }
  }

  // require a filled slot for both tables of every arc
  for (const auto& [key, timing] : arcs) {
    for (const char* table : {"cell_rise", "cell_fall"}) {
      if (!seen.count({timing, table})) {
        match.failures.push_back("FAILED: the SDF has no value for the " + std::get<2>(key) + " arc from " +
                                 std::get<0>(key) + " (" + table + ") under " + std::get<1>(key));
      }
    }
  }
  return match;
}

}  // namespace vetrace::sdf
