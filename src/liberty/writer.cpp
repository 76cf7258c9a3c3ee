// Liberty writer
#include "liberty/writer.h"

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

void write_table(std::ostringstream& out, const std::string& name, const std::string& template_name,
                 const TimingTables& timing, const std::vector<std::vector<double>>& values) {
  if (values.empty()) throw std::runtime_error(name + ": table is empty");
  if (values.size() != timing.index_1.size()) throw std::runtime_error(name + ": rows do not match index_1");
  out << "        " << name << " (" << template_name << ") {\n";
  out << "          index_1 (\"" << list(timing.index_1) << "\");\n";
  out << "          index_2 (\"" << list(timing.index_2) << "\");\n";
  out << "          values ( \\\n";
  for (size_t i = 0; i < values.size(); i++) {
    if (values[i].size() != timing.index_2.size()) throw std::runtime_error(name + ": columns do not match index_2");
    out << "            \"" << list(values[i]) << "\"" << (i + 1 < values.size() ? ", \\\n" : " \\\n");
  }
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

  // Require all four tables on every arc
  for (const auto& timing : cell.pad_timing) {
    const std::pair<const char*, const std::vector<std::vector<double>>*> tables[] = {
        {"cell_rise", &timing.cell_rise},
        {"rise_transition", &timing.rise_transition},
        {"cell_fall", &timing.cell_fall},
        {"fall_transition", &timing.fall_transition},
    };
    for (const auto& [name, values] : tables) {
      if (values->empty())
        throw std::runtime_error(cell.cell + " arc PAD<-" + timing.related_pin + " " + timing.timing_type +
                                 " when \"" + timing.when + "\": " + name + " table is empty");
    }
  }

  const Thresholds& t = cell.thresholds;
  std::ostringstream out;

  // header
  out << "/* " << cell.comment << " */\n";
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

  // one template per grid
  const TimingTables& first = cell.pad_timing.front();
  std::string template_name = "vetrace_delay_" + std::to_string(first.index_1.size()) + "x" +
                              std::to_string(first.index_2.size());
  out << "  lu_table_template (" << template_name << ") {\n";
  out << "    variable_1 : input_net_transition;\n";
  out << "    variable_2 : total_output_net_capacitance;\n";
  out << "    index_1 (\"" << list(first.index_1) << "\");\n";
  out << "    index_2 (\"" << list(first.index_2) << "\");\n";
  out << "  }\n";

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
    out << "        sdf_cond : \"" << normalise_sdf_cond(timing.sdf_cond) << "\";\n";
    write_table(out, "cell_rise", template_name, timing, timing.cell_rise);
    write_table(out, "rise_transition", template_name, timing, timing.rise_transition);
    write_table(out, "cell_fall", template_name, timing, timing.cell_fall);
    write_table(out, "fall_transition", template_name, timing, timing.fall_transition);
    out << "      }\n";
  }
  out << "    }\n";
  out << "  }\n";
  out << "}\n";
  return out.str();
}

}  // namespace vetrace::liberty
