// Kit-median gate
#include "report/kit_median.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "liberty/table.h"
#include "files/files.h"

namespace vetrace::report {

namespace {

using liberty::Group;
using liberty::Table;

struct Arc {
  std::string pin;
  const Group* timing = nullptr;
};

struct KitCandidate {
  const Group* timing = nullptr;
  std::string when;
  std::set<std::string> literals;
};

using ArcKey = std::tuple<std::string, std::string, std::string>;

std::string simple_or(const Group& group, const std::string& name, const std::string& fallback) {
  const std::string* value = group.find_simple(name);
  return value ? files::trimmed(*value) : fallback;
}

// Collect timing groups of pins, of pins inside buses, and of buses themselves
void collect_arcs(const Group& group, std::vector<Arc>& arcs) {
  for (const auto& child : group.children) {
    if (child.type == "pin") {
      for (const auto& name : child.args)
        for (const Group* timing : child.children_of("timing")) arcs.push_back({files::trimmed(name), timing});
    } else if (child.type == "bus" || child.type == "bundle") {
      for (const auto& name : child.args)
        for (const Group* timing : child.children_of("timing")) arcs.push_back({files::trimmed(name), timing});
      collect_arcs(child, arcs);
    }
  }
}

const Group& find_cell(const Group& library, const std::string& cell, const char* which) {
  const Group* found = library.find_child("cell", cell);
  if (!found) throw std::runtime_error(std::string(which) + " library has no cell '" + cell + "'");
  return *found;
}

ArcKey key_of(const Arc& arc) {
  return {arc.pin, simple_or(*arc.timing, "related_pin", ""),
          simple_or(*arc.timing, "timing_type", "combinational")};
}

std::string arc_name(const ArcKey& key, const std::string& when) {
  std::string name = std::get<0>(key) + "<-" + std::get<1>(key) + " " + std::get<2>(key);
  return when.empty() ? name : name + " " + when;
}

// Percentages against a zero kit value: equal zeros agree, anything else is off by infinity
double error_pct(double written, double kit) {
  if (kit != 0) return (written - kit) / kit * 100;
  if (written == 0) return 0;
  return written > 0 ? std::numeric_limits<double>::infinity() : -std::numeric_limits<double>::infinity();
}

std::string point_text(double x1, double x2) {
  std::ostringstream text;
  if (std::isnan(x1))
    text << "the scalar point";
  else if (std::isnan(x2))
    text << "index_1 " << x1;
  else
    text << "(" << x1 << ", " << x2 << ")";
  return text.str();
}

const KitCandidate& pick_kit_arc(const std::vector<KitCandidate>& candidates, const std::set<std::string>& literals,
                                 const std::string& arc) {
  const KitCandidate* best = nullptr;
  bool tied = false;
  for (const auto& candidate : candidates) {
    bool contained = std::includes(literals.begin(), literals.end(), candidate.literals.begin(),
                                   candidate.literals.end());
    if (!contained) continue;
    if (!best || candidate.literals.size() > best->literals.size()) {
      best = &candidate;
      tied = false;
    } else if (candidate.literals.size() == best->literals.size()) {
      tied = true;
    }
  }
  if (!best) throw std::runtime_error("arc " + arc + ": no kit timing group has a when contained in it");
  if (tied)
    throw std::runtime_error("arc " + arc + ": two kit when conditions with " +
                             std::to_string(best->literals.size()) + " literals match it equally");
  return *best;
}

const std::string load_variable = "total_output_net_capacitance";
const std::string placeholder_reason = "the kit gives a scalar 0, a placeholder, not a measurement";

bool is_transition(const std::string& table) { return table == "rise_transition" || table == "fall_transition"; }

size_t point_count(const Table& table) {
  size_t count = 0;
  for (const auto& row : table.values) count += row.size();
  return count;
}

// Compare a written 1-D table in input transition with the kit's 2-D table at the kit's lightest load
void compare_at_lightest_load(const Table& written, const Table& kit, const std::string& arc,
                              const std::string& timing_type, const std::string& name, MedianResult& result) {
  const std::string context = "arc " + arc + " " + name;
  if (written.variable_1 != kit.variable_1 || kit.variable_2 != load_variable)
    throw std::runtime_error(context + ": written 1-D index (" + written.variable_1 + ") does not meet the kit's (" +
                             kit.variable_1 + ", " + kit.variable_2 + ") at the kit's lightest load");

  // The disable is measured without a load capacitor, and the kit's disable tables are flat in load except at
  // their heaviest point. The written table has no load index, so no board-load shift applies to it.
  double kit_x2 = kit.index_2.front();
  for (size_t i = 0; i < written.values.size(); ++i) {
    double x1 = written.index_1[i];
    double written_value = written.values[i][0];
    double kit_value = 0;
    try {
      kit_value = kit.lookup(x1, kit_x2);
    } catch (const std::out_of_range&) {
      result.outside.push_back({arc, name, x1, NAN, written_value, NAN, NAN, kit_x2, timing_type});
      continue;
    }
    result.points.push_back(
        {arc, name, x1, NAN, written_value, kit_value, error_pct(written_value, kit_value), kit_x2, timing_type});
  }
}

// Read the kit at the written load index plus load_shift in pF, so a zero shift compares at equal index
void compare_table(const Table& written, const Table& kit, const std::string& arc, const std::string& timing_type,
                   const std::string& name, double load_shift, MedianResult& result) {
  const std::string context = "arc " + arc + " " + name;

  // List a scalar 0 kit slew as not compared
  if (kit.is_scalar() && kit.values[0][0] == 0) {
    if (!is_transition(name))
      throw std::runtime_error(context + ": the kit gives a scalar 0 delay, a placeholder that cannot be judged");
    result.not_compared.push_back({arc, timing_type, name, point_count(written), placeholder_reason});
    return;
  }

  // Read a 1-D disable table at the kit's lightest load
  bool two_dimensional_kit = !kit.is_scalar() && !kit.is_one_dimensional();
  if (timing_type == "three_state_disable" && written.is_one_dimensional() && two_dimensional_kit) {
    compare_at_lightest_load(written, kit, arc, timing_type, name, result);
    return;
  }

  // Require the same index meaning on both sides
  if (!kit.is_scalar()) {
    if (written.is_scalar()) throw std::runtime_error(context + ": written table is scalar, the kit's is not");
    if (written.is_one_dimensional() != kit.is_one_dimensional())
      throw std::runtime_error(context + ": written and kit tables differ in dimensions");
    if (written.variable_1 != kit.variable_1 || written.variable_2 != kit.variable_2)
      throw std::runtime_error(context + ": written indexes (" + written.variable_1 + ", " + written.variable_2 +
                               ") differ from the kit's (" + kit.variable_1 + ", " + kit.variable_2 + ")");
  }

  // Refuse a shift the load index cannot take
  if (load_shift != 0 && written.variable_1 == load_variable)
    throw std::runtime_error(context + ": the load is index_1, only an index_2 load can be shifted");
  double shift_2 = written.variable_2 == load_variable ? load_shift : 0;

  // Compare every written point
  size_t columns = written.index_2.empty() ? 1 : written.index_2.size();
  for (size_t i = 0; i < written.values.size(); ++i) {
    for (size_t j = 0; j < columns; ++j) {
      double x1 = written.index_1.empty() ? NAN : written.index_1[i];
      double x2 = written.index_2.empty() ? NAN : written.index_2[j];
      double kit_x2 = x2 + shift_2;
      double written_value = written.values[i][j];
      double kit_value = 0;
      try {
        kit_value = kit.lookup(x1, kit_x2);
      } catch (const std::out_of_range&) {
        result.outside.push_back({arc, name, x1, x2, written_value, NAN, NAN, kit_x2, timing_type});
        continue;
      }
      result.points.push_back(
          {arc, name, x1, x2, written_value, kit_value, error_pct(written_value, kit_value), kit_x2, timing_type});
    }
  }
}

// Read one table, naming the arc in a parse error
Table read_table(const Group& table_group, const Group& library, const std::string& arc, const char* which) {
  try {
    return liberty::table_from_group(table_group, library);
  } catch (const liberty::ParseError& error) {
    throw std::runtime_error("arc " + arc + ": " + which + " " + table_group.type + " table: " + error.what());
  }
}

// Rank the three reported arc types ahead of any other
size_t arc_type_rank(const std::string& timing_type) {
  static const std::vector<std::string> order = {"combinational", "three_state_enable", "three_state_disable"};
  return std::find(order.begin(), order.end(), timing_type) - order.begin();
}

// Take the median of each written timing_type, failing a type with no compared point
std::vector<ArcTypeMedian> arc_type_medians(const MedianResult& result, const std::vector<std::string>& written_types) {
  std::vector<std::string> types = written_types;
  std::stable_sort(types.begin(), types.end(),
                   [](const std::string& a, const std::string& b) { return arc_type_rank(a) < arc_type_rank(b); });

  std::vector<ArcTypeMedian> medians;
  for (const auto& type : types) {
    std::vector<double> magnitudes;
    for (const auto& point : result.points)
      if (point.timing_type == type) magnitudes.push_back(std::fabs(point.error_pct));
    size_t skipped = std::count_if(result.not_compared.begin(), result.not_compared.end(),
                                   [&](const NotCompared& table) { return table.timing_type == type; });
    if (magnitudes.empty())
      throw std::runtime_error("arc type " + type + ": no written point is compared with the kit (" +
                               std::to_string(skipped) + " tables not compared, the rest outside the kit's range)");
    medians.push_back({type, magnitudes.size(), median(magnitudes), skipped});
  }
  return medians;
}

// Compare every written arc with its kit arc, shifting the load index of PAD arcs by pad_shift
MedianResult compare_cell(const Group& written_library, const Group& kit_library, const std::string& cell,
                          double pad_shift) {
  const Group& written_cell = find_cell(written_library, cell, "written");
  const Group& kit_cell = find_cell(kit_library, cell, "kit");

  MedianResult result{};

  // Index the kit arcs by pin, related pin and timing type
  std::vector<Arc> kit_arcs;
  collect_arcs(kit_cell, kit_arcs);
  std::map<ArcKey, std::vector<KitCandidate>> kit_index;
  for (const auto& arc : kit_arcs) {
    KitCandidate candidate;
    candidate.timing = arc.timing;

    // List a kit condition that is not a plain conjunction, since none can be contained in a written arc's.
    // A written arc may then meet a less specific kit arc, so the list goes into the report.
    std::string raw_when = simple_or(*arc.timing, "when", "");
    try {
      candidate.when = liberty::normalise_when(raw_when);
      candidate.literals = liberty::when_literals(candidate.when);
    } catch (const liberty::ParseError& error) {
      result.kit_not_compared.push_back({arc_name(key_of(arc), ""), raw_when, error.what()});
      continue;
    }
    kit_index[key_of(arc)].push_back(std::move(candidate));
  }

  std::vector<Arc> written_arcs;
  collect_arcs(written_cell, written_arcs);
  std::vector<std::string> written_types;
  size_t tables = 0;

  for (const auto& arc : written_arcs) {
    ArcKey key = key_of(arc);
    const std::string& timing_type = std::get<2>(key);
    std::string when = liberty::normalise_when(simple_or(*arc.timing, "when", ""));
    std::string name = arc_name(key, when);

    // Require all four tables on the written arc
    std::string missing;
    for (const auto& table : judged_tables())
      if (arc.timing->children_of(table).empty()) missing += (missing.empty() ? "" : ", ") + table;
    if (!missing.empty()) throw std::runtime_error("arc " + name + ": the written arc lacks " + missing);

    // Match the kit arc with the most literals
    std::set<std::string> literals;
    try {
      literals = liberty::when_literals(when);
    } catch (const liberty::ParseError& error) {
      throw std::runtime_error("arc " + name + ": " + error.what());
    }
    auto candidates = kit_index.find(key);
    if (candidates == kit_index.end()) throw std::runtime_error("arc " + name + ": the kit has no such arc");
    const KitCandidate& kit_arc = pick_kit_arc(candidates->second, literals, name);
    result.matched_kit_when.push_back(kit_arc.when);

    // Compare each delay and slew table
    double load_shift = arc.pin == "PAD" ? pad_shift : 0;
    for (const auto& child : arc.timing->children) {
      if (std::find(judged_tables().begin(), judged_tables().end(), child.type) == judged_tables().end()) continue;
      std::vector<const Group*> kit_tables = kit_arc.timing->children_of(child.type);
      if (kit_tables.empty())
        throw std::runtime_error("arc " + name + ": the kit arc (when \"" + kit_arc.when + "\") has no " +
                                 child.type + " table");
      Table written = read_table(child, written_library, name, "written");
      Table kit = read_table(*kit_tables.front(), kit_library, name, "kit");
      compare_table(written, kit, name, timing_type, child.type, load_shift, result);
      ++tables;
    }
    if (std::find(written_types.begin(), written_types.end(), timing_type) == written_types.end())
      written_types.push_back(timing_type);
  }

  if (tables == 0) throw std::runtime_error("cell " + cell + ": the written library has no delay or slew table to judge");

  if (result.points.empty()) {
    throw std::runtime_error("cell " + cell + ": no written point lies inside the kit's index range" +
                             (pad_shift != 0 ? " at equal board load" : ""));
  }

  std::vector<double> magnitudes;
  for (const auto& point : result.points) magnitudes.push_back(std::fabs(point.error_pct));
  result.median_abs_pct = median(magnitudes);
  result.by_arc_type = arc_type_medians(result, written_types);
  return result;
}

}  // namespace

double pad_capacitance(const Group& library, const std::string& cell, const char* which) {
  const Group* pad = find_cell(library, cell, which).find_child("pin", "PAD");
  if (!pad) throw std::runtime_error(std::string(which) + " library: cell " + cell + " has no pin PAD");
  const std::string* value = pad->find_simple("capacitance");
  if (!value) throw std::runtime_error(pad->where() + which + " library: pin PAD has no capacitance");

  double capacitance = 0;
  try {
    capacitance = liberty::parse_number(*value, "pin PAD capacitance");
  } catch (const liberty::ParseError& error) {
    throw std::runtime_error(pad->where() + which + " library: " + error.what());
  }
  if (!(capacitance > 0))
    throw std::runtime_error(pad->where() + which + " library: pin PAD capacitance " + files::trimmed(*value) +
                             " is not positive");
  return capacitance;
}

const liberty::Group& best_kit_arc(const liberty::Group& kit_library, const std::string& cell, const std::string& pin,
                                   const std::string& related_pin, const std::string& timing_type,
                                   const std::set<std::string>& literals) {
  std::vector<Arc> kit_arcs;
  collect_arcs(find_cell(kit_library, cell, "kit"), kit_arcs);
  ArcKey wanted{pin, related_pin, timing_type};
  std::vector<KitCandidate> candidates;
  for (const auto& arc : kit_arcs) {
    if (key_of(arc) != wanted) continue;
    KitCandidate candidate;
    candidate.timing = arc.timing;
    try {
      candidate.when = liberty::normalise_when(simple_or(*arc.timing, "when", ""));
      candidate.literals = liberty::when_literals(candidate.when);
    } catch (const liberty::ParseError&) {
      continue;
    }
    candidates.push_back(std::move(candidate));
  }
  return *pick_kit_arc(candidates, literals, arc_name(wanted, "")).timing;
}

const std::vector<std::string>& judged_tables() {
  static const std::vector<std::string> names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return names;
}

MedianResult kit_median(const liberty::Group& written_library, const liberty::Group& kit_library,
                        const std::string& cell) {
  return compare_cell(written_library, kit_library, cell, 0);
}

PadCapacitances pad_capacitances(const liberty::Group& written_library, const liberty::Group& kit_library,
                                 const std::string& cell) {
  return {pad_capacitance(written_library, cell, "written"), pad_capacitance(kit_library, cell, "kit")};
}

BoardLoadResult board_load_median(const liberty::Group& written_library, const liberty::Group& kit_library,
                                  const std::string& cell) {
  PadCapacitances pad = pad_capacitances(written_library, kit_library, cell);
  return {pad, compare_cell(written_library, kit_library, cell, pad.kit - pad.written)};
}

GateVerdict median_gate(const MedianResult& r, double limit_pct) {
  bool pass = r.median_abs_pct <= limit_pct;

  std::ostringstream message;
  message << "kit median |error| " << r.median_abs_pct << "% over " << r.points.size() << " points, limit "
          << limit_pct << "%: " << (pass ? "pass" : "fail");
  if (!r.not_compared.empty()) message << "; " << r.not_compared.size() << " written tables not compared";

  // Name the worst point for whoever chases a failure
  auto worst = std::max_element(r.points.begin(), r.points.end(), [](const PointError& a, const PointError& b) {
    return std::fabs(a.error_pct) < std::fabs(b.error_pct);
  });
  if (worst != r.points.end())
    message << "; worst " << worst->arc << " " << worst->table << " at " << point_text(worst->index_1, worst->index_2)
            << ": written " << worst->written << ", kit " << worst->kit << " (" << worst->error_pct << "%)";
  return {pass, message.str()};
}

std::vector<ArcTypeVerdict> arc_type_gate(const MedianResult& r, double limit_pct) {
  if (r.by_arc_type.empty()) throw std::runtime_error("no arc type was compared with the kit");
  std::vector<ArcTypeVerdict> verdicts;
  for (const auto& type : r.by_arc_type)
    verdicts.push_back({type.timing_type, type.points, type.median_abs_pct, type.median_abs_pct <= limit_pct});
  return verdicts;
}

double median(std::vector<double> values) {
  if (values.empty()) throw std::invalid_argument("median of no values");
  for (double value : values)
    if (std::isnan(value)) throw std::invalid_argument("median of a set holding NaN");

  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  if (values.size() % 2 == 1) return values[middle];
  return (values[middle - 1] + values[middle]) / 2;
}

}  // namespace vetrace::report
