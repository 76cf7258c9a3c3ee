// Liberty writer
#include "liberty/writer.h"

#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

namespace vetrace::liberty {

namespace {

std::string number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

std::string list(const std::vector<double>& values) {
  std::string out;
  for (size_t i = 0; i < values.size(); i++) out += (i ? ", " : "") + number(values[i]);
  return out;
}

bool is_bus_bit(const std::string& name, std::string& bus) {
  size_t open = name.find('[');
  if (open == std::string::npos) return false;
  bus = name.substr(0, open);
  return true;
}

using Values = std::vector<std::vector<double>>;

struct NamedTable {
  const char* name;
  const Values* values;
};

std::vector<NamedTable> tables_of(const TimingTables& timing) {
  return {
      {"cell_rise", &timing.cell_rise},
      {"rise_transition", &timing.rise_transition},
      {"cell_fall", &timing.cell_fall},
      {"fall_transition", &timing.fall_transition},
  };
}

std::string arc_label(const std::string& cell, const TimingTables& timing) {
  return cell + " arc PAD<-" + timing.related_pin + " " + timing.timing_type + " when \"" + timing.when + "\"";
}

bool is_one_dimensional(const TimingTables& timing) { return timing.index_2.empty(); }

// One template a shape, vetrace_delay_RxC on the 2-D grid and vetrace_transition_R in input transition only
std::string template_name(const TimingTables& timing) {
  std::string rows = std::to_string(timing.index_1.size());
  if (is_one_dimensional(timing)) return "vetrace_transition_" + rows;
  return "vetrace_delay_" + rows + "x" + std::to_string(timing.index_2.size());
}

// Check every table of an arc against its indexes
void check_tables(const std::string& label, const TimingTables& timing) {
  size_t columns = is_one_dimensional(timing) ? 1 : timing.index_2.size();
  for (const auto& [name, values] : tables_of(timing)) {
    if (values->empty()) throw std::runtime_error(label + ": " + name + " table is empty");
    if (values->size() != timing.index_1.size())
      throw std::runtime_error(label + ": " + name + " has " + std::to_string(values->size()) + " rows, index_1 has " +
                               std::to_string(timing.index_1.size()));
    for (size_t i = 0; i < values->size(); i++) {
      size_t count = (*values)[i].size();
      if (count == columns) continue;
      std::string row = label + ": " + name + " row " + std::to_string(i + 1) + " has " + std::to_string(count);
      if (is_one_dimensional(timing))
        throw std::runtime_error(row + " values, but a table in input transition only takes 1");
      throw std::runtime_error(row + " values, but index_2 has " + std::to_string(columns));
    }
  }

  // Refuse a transition that was not measured
  const NamedTable transitions[] = {{"rise_transition", &timing.rise_transition},
                                    {"fall_transition", &timing.fall_transition}};
  for (const auto& [name, values] : transitions) {
    for (size_t i = 0; i < values->size(); i++)
      for (double value : (*values)[i])
        if (!(value > 0))
          throw std::runtime_error(label + ": " + name + " row " + std::to_string(i + 1) + " holds " + number(value) +
                                   ", but a written transition must be measured and above zero");
  }
}

struct Template {
  std::string name;
  const TimingTables* first;
};

// Find each arc's template, refusing two grids of one shape
std::vector<Template> templates_of(const CellDescription& cell) {
  std::vector<Template> templates;
  for (const auto& timing : cell.pad_timing) {
    std::string name = template_name(timing);
    auto found = std::find_if(templates.begin(), templates.end(),
                              [&](const Template& entry) { return entry.name == name; });
    if (found == templates.end()) {
      templates.push_back({name, &timing});
      continue;
    }
    const TimingTables& first = *found->first;
    if (timing.index_1 != first.index_1 || timing.index_2 != first.index_2)
      throw std::runtime_error(arc_label(cell.cell, timing) + ": its indexes differ from those of " +
                               arc_label(cell.cell, first) + ", and both take template " + name +
                               ", which holds one grid");
  }
  return templates;
}

void write_template(std::ostringstream& out, const Template& layout) {
  const TimingTables& timing = *layout.first;
  out << "  lu_table_template (" << layout.name << ") {\n";
  out << "    variable_1 : input_net_transition;\n";
  if (!is_one_dimensional(timing)) out << "    variable_2 : total_output_net_capacitance;\n";
  out << "    index_1 (\"" << list(timing.index_1) << "\");\n";
  if (!is_one_dimensional(timing)) out << "    index_2 (\"" << list(timing.index_2) << "\");\n";
  out << "  }\n";
}

void write_table(std::ostringstream& out, const std::string& name, const TimingTables& timing, const Values& values) {
  out << "        " << name << " (" << template_name(timing) << ") {\n";
  out << "          index_1 (\"" << list(timing.index_1) << "\");\n";

  // Write a 1-D table as one values line
  if (is_one_dimensional(timing)) {
    std::vector<double> column;
    for (const auto& row : values) column.push_back(row.front());
    out << "          values (\"" << list(column) << "\");\n";
    out << "        }\n";
    return;
  }

  out << "          index_2 (\"" << list(timing.index_2) << "\");\n";
  out << "          values ( \\\n";
  for (size_t i = 0; i < values.size(); i++)
    out << "            \"" << list(values[i]) << "\"" << (i + 1 < values.size() ? ", \\\n" : " \\\n");
  out << "          );\n";
  out << "        }\n";
}

}  // namespace

std::string normalise_sdf_cond(const std::string& condition) {
  std::string out;
  bool blank = false;
  for (char c : condition) {
    if (c == ' ' || c == '\t' || c == '\n') {
      blank = true;
      continue;
    }
    if (blank && !out.empty()) out += ' ';
    blank = false;
    out += c;
  }
  return out;
}

std::string write_liberty(const CellDescription& cell) {
  if (cell.pad_timing.empty()) throw std::runtime_error(cell.cell + ": no timing arc to write");

  // Check all four tables on every arc, then one grid a template
  for (const auto& timing : cell.pad_timing) check_tables(arc_label(cell.cell, timing), timing);
  std::vector<Template> templates = templates_of(cell);

  const Thresholds& t = cell.thresholds;
  std::ostringstream out;

  // header
  out << "/* " << cell.comment << " */\n";
  if (!cell.description.empty()) out << "/* Description: " << cell.description << " */\n";
  out << "library (" << cell.library_name << ") {\n";
  out << "  technology (cmos);\n";
  out << "  delay_model : table_lookup;\n";
  out << "  time_unit : \"1ns\";\n";
  out << "  voltage_unit : \"1V\";\n";
  out << "  current_unit : \"1mA\";\n";
  out << "  pulling_resistance_unit : \"1kohm\";\n";
  out << "  leakage_power_unit : \"1nW\";\n";
  out << "  capacitive_load_unit (1, pf);\n";
  out << "  bus_naming_style : \"%s[%d]\";\n";
  out << "  input_threshold_pct_rise : " << number(t.input_rise_pct) << ";\n";
  out << "  input_threshold_pct_fall : " << number(t.input_fall_pct) << ";\n";
  out << "  output_threshold_pct_rise : " << number(t.output_rise_pct) << ";\n";
  out << "  output_threshold_pct_fall : " << number(t.output_fall_pct) << ";\n";
  out << "  slew_lower_threshold_pct_rise : " << number(t.slew_lower_rise_pct) << ";\n";
  out << "  slew_upper_threshold_pct_rise : " << number(t.slew_upper_rise_pct) << ";\n";
  out << "  slew_lower_threshold_pct_fall : " << number(t.slew_lower_fall_pct) << ";\n";
  out << "  slew_upper_threshold_pct_fall : " << number(t.slew_upper_fall_pct) << ";\n";
  out << "  slew_derate_from_library : " << number(t.slew_derate) << ";\n";
  out << "  nom_process : 1;\n";
  out << "  nom_temperature : " << number(cell.temperature) << ";\n";
  out << "  nom_voltage : " << number(cell.nominal_voltage) << ";\n";
  for (const auto& [name, volts] : cell.supplies) out << "  voltage_map (" << name << ", " << number(volts) << ");\n";
  out << "  operating_conditions (" << cell.corner << ") {\n";
  out << "    process : 1;\n";
  out << "    temperature : " << number(cell.temperature) << ";\n";
  out << "    voltage : " << number(cell.nominal_voltage) << ";\n";
  out << "  }\n";
  out << "  default_operating_conditions : " << cell.corner << ";\n";

  // one template per shape
  for (const auto& layout : templates) write_template(out, layout);

  // bus types
  std::map<std::string, std::vector<const PinDescription*>> buses;
  for (const auto& pin : cell.pins) {
    std::string bus;
    if (is_bus_bit(pin.name, bus)) buses[bus].push_back(&pin);
  }
  for (const auto& [bus, bits] : buses) {
    out << "  type (" << cell.cell << "_" << bus << "_bus) {\n";
    out << "    base_type : array;\n    data_type : bit;\n";
    out << "    bit_width : " << bits.size() << ";\n";
    out << "    bit_from : " << bits.size() - 1 << ";\n    bit_to : 0;\n    downto : true;\n";
    out << "  }\n";
  }

  // cell and supplies
  out << "  cell (" << cell.cell << ") {\n";
  out << "    pad_cell : true;\n";
  out << "    dont_use : true;\n";
  out << "    dont_touch : true;\n";
  for (const auto& [name, volts] : cell.supplies) {
    out << "    pg_pin (" << name << ") {\n";
    out << "      voltage_name : " << name << ";\n";
    out << "      pg_type : " << (volts > 0 ? "primary_power" : "primary_ground") << ";\n";
    out << "    }\n";
  }

  // signal pins
  std::map<std::string, bool> bus_written;
  for (const auto& pin : cell.pins) {
    std::string bus;
    if (is_bus_bit(pin.name, bus)) {
      if (bus_written[bus]) continue;
      bus_written[bus] = true;
      out << "    bus (" << bus << ") {\n";
      out << "      bus_type : " << cell.cell << "_" << bus << "_bus;\n";
      out << "      direction : " << pin.direction << ";\n";
      out << "      related_power_pin : " << pin.power << ";\n";
      out << "      related_ground_pin : " << pin.ground << ";\n";
      for (const auto* bit : buses[bus]) {
        out << "      pin (\"" << bit->name << "\") {\n";
        out << "        direction : " << bit->direction << ";\n";
        out << "      }\n";
      }
      out << "    }\n";
      continue;
    }
    if (pin.name == "PAD") continue;
    out << "    pin (" << pin.name << ") {\n";
    out << "      direction : " << pin.direction << ";\n";
    out << "      related_power_pin : " << pin.power << ";\n";
    out << "      related_ground_pin : " << pin.ground << ";\n";
    if (pin.capacitance >= 0) out << "      capacitance : " << number(pin.capacitance) << ";\n";
    if (pin.direction == "input" && (pin.name == "OUT" || pin.name == "OE_N")) {
      out << "      max_transition : " << number(cell.max_input_transition) << ";\n";
    }
    out << "    }\n";
  }

  // PAD with its arcs
  out << "    pin (PAD) {\n";
  out << "      direction : inout;\n";
  out << "      is_pad : true;\n";
  out << "      related_power_pin : VDDIO;\n";
  out << "      related_ground_pin : VSSIO;\n";
  out << "      function : \"OUT\";\n";
  out << "      three_state : \"OE_N\";\n";
  out << "      capacitance : " << number(cell.pad_capacitance) << ";\n";
  out << "      max_capacitance : " << number(cell.max_capacitance) << ";\n";
  for (const auto& timing : cell.pad_timing) {
    out << "      timing () {\n";
    out << "        related_pin : \"" << timing.related_pin << "\";\n";
    out << "        timing_type : " << timing.timing_type << ";\n";
    out << "        timing_sense : " << timing.timing_sense << ";\n";
    out << "        when : \"" << timing.when << "\";\n";
    if (!timing.sdf_cond.empty()) out << "        sdf_cond : \"" << normalise_sdf_cond(timing.sdf_cond) << "\";\n";
    for (const auto& [name, values] : tables_of(timing)) write_table(out, name, timing, *values);
    out << "      }\n";
  }
  out << "    }\n";
  out << "  }\n";
  out << "}\n";
  return out.str();
}

std::string write_contents(const CellDescription& cell) {
  std::ostringstream out;
  auto row = [&out](const std::vector<std::string>& fields) {
    for (size_t k = 0; k < fields.size(); k++) out << (k ? "\t" : "") << fields[k];
    out << "\n";
  };
  out << "# Contents of library " << cell.library_name << " as vetrace wrote it, written with the library; "
      << "tests/liberty_reader.py holds an independent reader to it\n";
  row({"library", cell.library_name});
  row({"cell", cell.cell});
  for (const auto& [name, volts] : cell.supplies)
    row({"pg_pin", cell.cell, name, volts > 0 ? "primary_power" : "primary_ground"});

  // list pins and buses as write_liberty writes them
  std::map<std::string, std::vector<const PinDescription*>> buses;
  for (const auto& pin : cell.pins) {
    std::string bus;
    if (is_bus_bit(pin.name, bus)) buses[bus].push_back(&pin);
  }
  std::map<std::string, bool> bus_written;
  for (const auto& pin : cell.pins) {
    std::string bus;
    if (!is_bus_bit(pin.name, bus)) {
      if (pin.name != "PAD") row({"pin", cell.cell, pin.name, pin.direction});
      continue;
    }
    if (bus_written[bus]) continue;
    bus_written[bus] = true;
    row({"bus", cell.cell, bus, pin.direction, std::to_string(buses[bus].size())});
    for (const auto* bit : buses[bus]) row({"bus_bit", cell.cell, bus, bit->name, bit->direction});
  }
  row({"pin", cell.cell, "PAD", "inout"});

  // list each arc and its tables
  for (const auto& timing : cell.pad_timing) {
    row({"arc", cell.cell, "PAD", timing.related_pin, timing.timing_type, timing.timing_sense, timing.when});
    for (const auto& table : tables_of(timing))
      row({"table", cell.cell, "PAD", timing.related_pin, timing.timing_type, timing.when, table.name,
           std::to_string(timing.index_1.size()), std::to_string(timing.index_2.size())});
  }
  return out.str();
}

std::string contents_path_of(const std::string& library_path) {
  const std::string extension = ".lib";
  if (library_path.size() <= extension.size() ||
      library_path.compare(library_path.size() - extension.size(), extension.size(), extension) != 0)
    throw std::runtime_error("a library path must end in .lib: " + library_path);
  return library_path.substr(0, library_path.size() - extension.size()) + ".contents.tsv";
}

}  // namespace vetrace::liberty
