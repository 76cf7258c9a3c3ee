// SDF of a written Liberty
#include "sdf/writer.h"

#include <cmath>
#include <map>
#include <stdexcept>

#include "liberty/table.h"
#include "liberty/writer.h"

namespace vetrace::sdf {

std::string instance_name(const std::string& cell) {
  size_t top = cell.find("__top_");
  return top == std::string::npos ? cell : cell.substr(top + 6);
}

namespace {

double number_of(const liberty::Group& group, const std::string& name) {
  const std::string* text = group.find_simple(name);
  if (!text) throw std::runtime_error(group.where() + "no " + name);
  return liberty::parse_number(*text, name);
}

// One table of an arc at the reference point, rounded to the file's decimals
double table_value(const liberty::Group& library, const liberty::Group& timing, const std::string& table_name,
                   const ReferencePoint& point, int decimals) {
  auto groups = timing.children_of(table_name);
  if (groups.size() != 1) {
    throw std::runtime_error(timing.where() + "the arc has " + std::to_string(groups.size()) + " " + table_name +
                             " tables, not one");
  }
  liberty::Table table = liberty::table_from_group(*groups.front(), library);
  double value = table.lookup(point.transition_ns, point.total_load_pf);
  double step = std::pow(10.0, decimals);
  return std::round(value * step) / step;
}

}  // namespace

File build_file(const liberty::Group& library, const WriteRequest& request, const pad::KitPaths& kit) {
  const liberty::Group* cell = library.find_child("cell", request.cell);
  if (!cell) throw std::runtime_error(library.where() + "no cell " + request.cell);
  const liberty::Group* pad = cell->find_child("pin", "PAD");
  if (!pad) throw std::runtime_error(cell->where() + "no pin PAD");

  // header from the library
  File file;
  file.design = request.design;
  file.decimals = request.decimals;
  file.timescale_ns = 1;
  const liberty::Group* conditions = nullptr;
  for (const auto* group : library.children_of("operating_conditions")) conditions = group;
  if (!conditions) throw std::runtime_error(library.where() + "no operating_conditions");
  // take the process corner from the corner's name, tt of tt_tt_025C_1v80_3v30
  if (conditions->args.empty() || conditions->args.front().empty())
    throw std::runtime_error(conditions->where() + "operating_conditions without a name");
  file.process = conditions->args.front().substr(0, conditions->args.front().find('_'));
  file.voltage = number_of(*conditions, "voltage");
  file.temperature = number_of(*conditions, "temperature");
  file.reference.transition_ns = request.transition_ns;
  file.reference.external_load_pf = request.external_load_pf;
  file.reference.total_load_pf = request.external_load_pf + number_of(*pad, "capacitance");

  // one entry a related pin and COND, in the library's order
  Cell sdf_cell;
  sdf_cell.cell_type = request.cell;
  sdf_cell.instance = request.instance;
  std::map<std::pair<std::string, std::string>, size_t> tri_state_entries;
  for (const liberty::Group* timing : pad->children_of("timing")) {
    const std::string* related = timing->find_simple("related_pin");
    const std::string* type = timing->find_simple("timing_type");
    const std::string* when = timing->find_simple("when");
    const std::string* sdf_cond = timing->find_simple("sdf_cond");
    if (!related || !type || !when) {
      throw std::runtime_error(timing->where() + "a PAD arc needs related_pin, timing_type and when");
    }

    // leave out an arc that no kit path covers, and refuse one that lost the kit's condition
    if (!sdf_cond) {
      if (kit.covers(*related, "PAD", *when)) {
        throw std::runtime_error(timing->where() + "a PAD arc that a kit path covers needs sdf_cond");
      }
      file.without_path.push_back(*type + " from " + *related + " when \"" + *when + "\"");
      continue;
    }

    // take COND from the kit's Verilog and hold the Liberty to it
    std::string condition = kit.condition(*related, "PAD", *when);
    if (liberty::normalise_sdf_cond(*sdf_cond) != condition) {
      throw std::runtime_error(timing->where() + "sdf_cond \"" + *sdf_cond + "\" is not the kit's condition \"" +
                               condition + "\"");
    }

    double rise = table_value(library, *timing, "cell_rise", file.reference, file.decimals);
    double fall = table_value(library, *timing, "cell_fall", file.reference, file.decimals);
    if (*type == "combinational") {
      sdf_cell.paths.push_back(IoPath{condition, *related, "PAD", {rise, fall}, 0});
      continue;
    }
    if (*type != "three_state_enable" && *type != "three_state_disable") {
      throw std::runtime_error(timing->where() + "timing_type " + *type + " has no SDF entry here");
    }

    // fill the six slots of the pin's tri-state entry
    auto key = std::make_pair(*related, condition);
    if (!tri_state_entries.count(key)) {
      tri_state_entries[key] = sdf_cell.paths.size();
      sdf_cell.paths.push_back(IoPath{condition, *related, "PAD", std::vector<std::optional<double>>(6), 0});
    }
    IoPath& entry = sdf_cell.paths[tri_state_entries[key]];
    bool enable = *type == "three_state_enable";
    int rise_slot = enable ? z_to_one : zero_to_z;
    int fall_slot = enable ? z_to_zero : one_to_z;
    if (entry.values[rise_slot] || entry.values[fall_slot]) {
      throw std::runtime_error(timing->where() + "a second " + *type + " arc from " + *related);
    }
    entry.values[rise_slot] = rise;
    entry.values[fall_slot] = fall;
  }
  if (sdf_cell.paths.empty()) throw std::runtime_error(pad->where() + "PAD has no arc to write");
  file.cells.push_back(sdf_cell);
  return file;
}

}  // namespace vetrace::sdf
