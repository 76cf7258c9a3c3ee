// Vetrace command line
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/bench.h"
#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "characterise/functional_model.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "netlist/prepare.h"
#include "report/kit_median.h"
#include "spice/session.h"

namespace fs = std::filesystem;
using namespace vetrace;
using characterise::format_number;

namespace {

const char* usage = R"(usage: vetrace COMMAND [options]

  characterise   netlist, pin capacitance and float check, data arcs, Liberty (default job)
  netlist        write build/netlist/PAD.sp from the kit's SPICE
  report         kit-median gate of a written Liberty against the kit's
  bench          one session against a fresh ngspice process per stimulus
  worker         one worker of characterise (started by characterise)

options:
  --pad NAME       default sky130_fd_io__top_gpiov2
  --corner NAME    default tt_tt_025C_1v80_3v30
  --mode NAME      default push_pull
  --grid NAME      ci (default) or full
  --workers N      default 2
  --limit PCT      kit-median limit for report, default 25
)";

struct Options {
  std::string command = "characterise";
  std::string pad = "sky130_fd_io__top_gpiov2";
  std::string corner = "tt_tt_025C_1v80_3v30";
  std::string mode = "push_pull";
  std::string grid = "ci";
  int workers = 2;
  int worker = -1;
  double pad_capacitance = -1;
  double limit = 25;
  int stimuli = 4;
};

Options parse_options(int argc, char** argv) {
  Options options;
  int first = 1;
  if (argc > 1 && argv[1][0] != '-') {
    options.command = argv[1];
    first = 2;
  }
  for (int i = first; i < argc; i++) {
    std::string key = argv[i];
    if (key == "-h" || key == "--help") {
      std::cout << usage;
      std::exit(0);
    }
    if (i + 1 >= argc) throw std::runtime_error("option " + key + " needs a value");
    std::string value = argv[++i];
    if (key == "--pad") options.pad = value;
    else if (key == "--corner") options.corner = value;
    else if (key == "--mode") options.mode = value;
    else if (key == "--grid") options.grid = value;
    else if (key == "--workers") options.workers = std::stoi(value);
    else if (key == "--worker") options.worker = std::stoi(value);
    else if (key == "--pad-capacitance") options.pad_capacitance = std::stod(value);
    else if (key == "--limit") options.limit = std::stod(value);
    else if (key == "--stimuli") options.stimuli = std::stoi(value);
    else throw std::runtime_error("unknown option " + key);
  }
  if (options.workers < 1) throw std::runtime_error("--workers must be at least 1");
  return options;
}

std::string netlist_path(const std::string& pad) { return "build/netlist/" + pad + ".sp"; }

void write_file(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::string temporary = path + ".partial";
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
  }
  fs::rename(temporary, path);
}

int command_netlist(const Options& options) {
  auto pad = characterise::find_pad(options.pad);
  auto prepared = netlist::prepare(characterise::kit_spice_path(), pad.cell, pad.substitutions);
  netlist::write_prepared(prepared, netlist_path(pad.cell));
  std::cout << "netlist: " << netlist_path(pad.cell) << ", " << prepared.subckts.size() << " subcircuits, "
            << prepared.applied.size() << " substitution(s)\n";
  for (const auto& applied : prepared.applied) {
    std::cout << "  " << applied.substitution.subckt << " " << applied.substitution.instance << ": "
              << applied.substitution.from_model << " -> " << applied.substitution.to_model << "\n";
  }
  return 0;
}

characterise::Setup make_setup(const Options& options) {
  characterise::Setup setup;
  setup.pad = characterise::find_pad(options.pad);
  setup.corner = characterise::find_corner(options.corner);
  bool found = false;
  for (const auto& mode : setup.pad.modes) {
    if (mode.name == options.mode) {
      setup.mode = mode;
      found = true;
    }
  }
  if (!found) throw std::runtime_error("pad " + options.pad + " has no mode " + options.mode);
  setup.grid = characterise::find_grid(options.grid);
  setup.project_root = fs::current_path().string();
  if (!fs::exists(setup.project_root + "/decks/data_to_pad.sp")) {
    throw std::runtime_error("run vetrace from the project's root (decks/ not found)");
  }
  setup.netlist_path = fs::absolute(netlist_path(setup.pad.cell)).string();
  if (!fs::exists(setup.netlist_path)) throw std::runtime_error("no prepared netlist " + setup.netlist_path);
  setup.run_root = "build/runs/" + setup.pad.cell + "/" + setup.corner.name + "/" + setup.mode.name;

  // thresholds from the kit header of the same pad and corner
  auto kit = liberty::parse_file(characterise::kit_liberty_path(setup.pad.cell, setup.corner.name));
  auto thresholds = liberty::read_thresholds(kit);
  setup.rise = {thresholds.input_rise_pct, thresholds.output_rise_pct, thresholds.slew_lower_rise_pct,
                thresholds.slew_upper_rise_pct, thresholds.slew_derate};
  setup.fall = {thresholds.input_fall_pct, thresholds.output_fall_pct, thresholds.slew_lower_fall_pct,
                thresholds.slew_upper_fall_pct, thresholds.slew_derate};
  setup.pull_up_ohm = thresholds.pullup_res_ohm;
  setup.pull_down_ohm = thresholds.pulldn_res_ohm;
  setup.pad_capacitance = options.pad_capacitance;
  return setup;
}

int command_worker(const Options& options) {
  if (options.worker < 0 || options.worker >= options.workers) throw std::runtime_error("bad --worker");
  if (options.pad_capacitance <= 0) throw std::runtime_error("worker needs --pad-capacitance");
  auto setup = make_setup(options);
  characterise::run_worker(setup, options.worker, options.workers);
  return 0;
}

// Start the workers as separate processes and wait for all of them
void run_workers(const Options& options, double pad_capacitance) {
  std::vector<pid_t> children;
  for (int worker = 0; worker < options.workers; worker++) {
    std::vector<std::string> args = {"vetrace", "worker", "--pad", options.pad, "--corner", options.corner,
                                     "--mode", options.mode, "--grid", options.grid,
                                     "--workers", std::to_string(options.workers), "--worker",
                                     std::to_string(worker), "--pad-capacitance", format_number(pad_capacitance)};
    std::cout << std::flush;
    pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed");
    if (child == 0) {
      std::vector<char*> pointers;
      for (auto& arg : args) pointers.push_back(arg.data());
      pointers.push_back(nullptr);
      execv("/proc/self/exe", pointers.data());
      _exit(127);
    }
    children.push_back(child);
  }
  int failures = 0;
  for (pid_t child : children) {
    int status = 0;
    waitpid(child, &status, 0);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) failures++;
  }
  if (failures) throw std::runtime_error(std::to_string(failures) + " worker(s) failed");
}

// Each between-point run within 5 percent or 2 ps of the table
bool between_within_bound(const std::vector<characterise::DataResult>& results, const liberty::Table tables[4]) {
  bool within = true;
  for (const auto& result : results) {
    if (result.stimulus.kind != characterise::StimulusKind::between) continue;
    double direct[4] = {result.rise.delay, result.rise.transition, result.fall.delay, result.fall.transition};
    for (int k = 0; k < 4; k++) {
      double interpolated = tables[k].lookup(result.stimulus.transition, result.stimulus.total_load);
      double difference = std::fabs(interpolated - direct[k]);
      if (difference > 0.05 * std::fabs(direct[k]) && difference > 0.002) within = false;
    }
  }
  return within;
}

struct ArcPoint {
  bool ok = false;
  double delay = 0;
  double transition = 0;
};

int command_characterise(const Options& options) {
  auto started = std::chrono::steady_clock::now();
  auto elapsed = [&] {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  };

  // remove the library of an earlier run, so a failure leaves none behind
  std::string library_path = "build/lib/" + options.corner + "/" + options.pad + ".lib";
  std::string missing_path = "build/lib/" + options.corner + "/" + options.pad + ".missing";
  std::string model_path = "build/verilog/" + options.pad + ".v";
  for (const auto& stale : {library_path, missing_path, model_path}) fs::remove(stale);

  // prepare the netlist
  std::cout << "== netlist\n";
  command_netlist(options);
  auto setup = make_setup(options);
  fs::create_directories(setup.run_root);

  // PAD capacitance, PAD release, OUT and OE_N capacitance
  std::cout << "== pins (" << format_number(elapsed()) << " s)\n";
  auto capacitance = characterise::run_pins(setup, setup.run_root + "/pins");
  double pad_capacitance = std::round(capacitance.charge_over_swing * 1e6) / 1e6;
  double ac_error = (capacitance.ac_average - capacitance.charge_over_swing) / capacitance.charge_over_swing * 100;
  std::cout << "  PAD charge over swing " << format_number(capacitance.charge_over_swing) << " pF, AC mean "
            << format_number(capacitance.ac_average) << " pF (" << format_number(ac_error) << " %)\n";
  std::cout << "  OUT " << format_number(capacitance.out_capacitance) << " pF, OE_N "
            << format_number(capacitance.oe_n_capacitance) << " pF, charge over swing\n";
  {
    std::ostringstream text;
    text << "figure\tvalue\n" << "pad_charge_over_swing_pF\t" << capacitance.charge_over_swing << "\n";
    for (size_t k = 0; k < capacitance.ac_bias.size(); k++) {
      text << "pad_ac_at_" << format_number(capacitance.ac_bias[k]) << "V_pF\t" << capacitance.ac_values[k] << "\n";
    }
    text << "pad_ac_mean_pF\t" << capacitance.ac_average << "\n";
    for (const auto& ramp : capacitance.ramps) {
      text << ramp.pin << "_" << (ramp.edge == characterise::Edge::rise ? "rise" : "fall") << "_"
           << ramp.state << "_pF\t" << ramp.capacitance << "\n";
    }
    text << "OUT_mean_pF\t" << capacitance.out_capacitance << "\n";
    text << "OE_N_mean_pF\t" << capacitance.oe_n_capacitance << "\n";
    for (const auto& release : capacitance.releases) {
      text << "release_" << (release.toward == characterise::Edge::rise ? "up" : "down") << "_" << release.state
           << "_ns\t" << release.settle << "\n";
    }
    if (!capacitance.releases.empty()) {
      text << "release_hand_ns\t" << capacitance.releases.front().hand << "\n";
      text << "release_floor_ns\t" << capacitance.releases.front().floor << "\n";
      text << "release_limit_ns\t" << capacitance.releases.front().limit << "\n";
    }
    write_file(setup.run_root + "/pins.tsv", text.str());
  }
  if (std::fabs(ac_error) > 10) {
    throw std::runtime_error("PAD capacitance by charge and by AC differ by " + format_number(ac_error) + " %");
  }

  // the float check: PAD follows the pull to each rail with the driver off
  bool floats = true;
  for (const auto& release : capacitance.releases) {
    std::cout << "  float check: " << release.message << (release.pass ? "" : ", FAILED") << "\n";
    floats = floats && release.pass;
  }
  if (!floats) throw std::runtime_error("float check failed: PAD does not follow the pull with OE_N high");

  // data arcs on all workers
  std::cout << "== data arcs on " << options.workers << " workers (" << format_number(elapsed()) << " s)\n";
  run_workers(options, pad_capacitance);
  setup.pad_capacitance = pad_capacitance;
  auto results = characterise::merge_results(setup, options.workers);
  {
    std::string text;
    for (const auto& result : results) text += characterise::result_line(result);
    write_file(setup.run_root + "/merged.tsv", text);
  }

  // tables from the grid points
  std::vector<double> loads{characterise::lightest_load(pad_capacitance)};
  for (double load : setup.grid.total_loads) loads.push_back(load);
  liberty::TimingTables timing;
  timing.related_pin = "OUT";
  timing.timing_type = "combinational";
  timing.timing_sense = "positive_unate";
  timing.when = setup.mode.when;
  timing.sdf_cond = setup.mode.sdf_cond;
  timing.index_1 = setup.grid.transitions;
  timing.index_2 = loads;
  size_t rows = timing.index_1.size(), columns = loads.size();
  std::vector<std::vector<double>> rise(rows, std::vector<double>(columns)), rise_slew = rise, fall = rise,
                                   fall_slew = rise;
  std::vector<std::string> missing;
  for (const auto& result : results) {
    if (result.stimulus.kind != characterise::StimulusKind::grid) continue;
    if (!result.ok) {
      missing.push_back("stimulus " + std::to_string(result.stimulus.index) + ": " + result.message);
      continue;
    }
    size_t i = result.stimulus.index / columns, j = result.stimulus.index % columns;
    rise[i][j] = result.rise.delay;
    rise_slew[i][j] = result.rise.transition;
    fall[i][j] = result.fall.delay;
    fall_slew[i][j] = result.fall.transition;
  }

  // a table with a failed point is left out and listed
  if (!missing.empty()) {
    std::string text;
    for (const auto& line : missing) text += setup.pad.cell + " OUT->PAD " + setup.mode.name + ": " + line + "\n";
    write_file(missing_path, text);
    std::cerr << text;
    throw std::runtime_error("the OUT to PAD arc has failed points and is left out of the library");
  }
  timing.cell_rise = rise;
  timing.rise_transition = rise_slew;
  timing.cell_fall = fall;
  timing.fall_transition = fall_slew;

  // interpolation against the direct runs between points
  liberty::Table tables[4];
  const std::vector<std::vector<double>>* values[4] = {&rise, &rise_slew, &fall, &fall_slew};
  const char* names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  for (int k = 0; k < 4; k++) {
    tables[k].index_1 = timing.index_1;
    tables[k].index_2 = timing.index_2;
    tables[k].values = *values[k];
  }
  std::ostringstream between;
  between << "transition_ns\ttotal_pF\ttable\tdirect\tinterpolated\terror_pct\n";
  double worst = 0;
  std::string worst_where;
  for (const auto& result : results) {
    if (result.stimulus.kind != characterise::StimulusKind::between) continue;
    if (!result.ok) throw std::runtime_error("between-point run failed: " + result.message);
    double direct[4] = {result.rise.delay, result.rise.transition, result.fall.delay, result.fall.transition};
    for (int k = 0; k < 4; k++) {
      double interpolated = tables[k].lookup(result.stimulus.transition, result.stimulus.total_load);
      double error = (interpolated - direct[k]) / direct[k] * 100;
      between << result.stimulus.transition << "\t" << result.stimulus.total_load << "\t" << names[k] << "\t"
              << direct[k] << "\t" << interpolated << "\t" << error << "\n";
      if (std::fabs(error) > std::fabs(worst)) {
        worst = error;
        worst_where = std::string(names[k]) + " at " + format_number(result.stimulus.transition) + " ns, " +
                      format_number(result.stimulus.total_load) + " pF";
      }
    }
  }
  write_file(setup.run_root + "/between.tsv", between.str());
  std::cout << "  worst between-point error " << format_number(worst) << " % (" << worst_where << ")\n";

  // the unseen-point gate, 5 percent or 2 ps as signoff's arc bound
  if (!between_within_bound(results, tables)) {
    write_file(missing_path, setup.pad.cell + " OUT->PAD " + setup.mode.name + ": between-point error " +
                                 format_number(worst) + " % at " + worst_where + "\n");
    throw std::runtime_error("between-point error " + format_number(worst) + " % at " + worst_where +
                             " is past 5 % and 2 ps; the arc is left out of the library");
  }

  // write the Liberty
  liberty::CellDescription cell;
  cell.cell = setup.pad.cell;
  cell.corner = setup.corner.name;
  cell.library_name = setup.pad.cell + "_" + setup.corner.name;
  cell.process = setup.corner.section;
  cell.temperature = setup.corner.temperature;
  cell.nominal_voltage = setup.corner.vccd;
  cell.supplies = {{"VCCD", setup.corner.vccd},     {"VCCHIB", setup.corner.vcchib}, {"VDDA", setup.corner.vdda},
                   {"VDDIO", setup.corner.vddio},   {"VDDIO_Q", setup.corner.vddio}, {"VSWITCH", setup.corner.vswitch},
                   {"VSSA", 0},                     {"VSSD", 0},                     {"VSSIO", 0},
                   {"VSSIO_Q", 0}};
  cell.pins = {
      {"AMUXBUS_A", "inout", "VDDA", "VSSA"},      {"AMUXBUS_B", "inout", "VDDA", "VSSA"},
      {"ANALOG_EN", "input", "VCCD", "VSSD"},      {"ANALOG_POL", "input", "VCCD", "VSSD"},
      {"ANALOG_SEL", "input", "VCCD", "VSSD"},     {"DM[2]", "input", "VCCD", "VSSD"},
      {"DM[1]", "input", "VCCD", "VSSD"},          {"DM[0]", "input", "VCCD", "VSSD"},
      {"ENABLE_H", "input", "VDDIO", "VSSIO"},     {"ENABLE_INP_H", "input", "VDDIO", "VSSIO"},
      {"ENABLE_VDDA_H", "input", "VDDIO", "VSSIO"}, {"ENABLE_VDDIO", "input", "VCCD", "VSSD"},
      {"ENABLE_VSWITCH_H", "input", "VDDIO", "VSSIO"}, {"HLD_H_N", "input", "VDDIO", "VSSIO"},
      {"HLD_OVR", "input", "VCCD", "VSSD"},        {"IB_MODE_SEL", "input", "VCCD", "VSSD"},
      {"IN", "output", "VCCHIB", "VSSD"},          {"IN_H", "output", "VDDIO_Q", "VSSD"},
      {"INP_DIS", "input", "VCCD", "VSSD"},        {"OE_N", "input", "VCCHIB", "VSSD"},
      {"OUT", "input", "VCCHIB", "VSSD"},          {"PAD", "inout", "VDDIO", "VSSIO"},
      {"PAD_A_ESD_0_H", "inout", "VDDIO", "VSSIO"}, {"PAD_A_ESD_1_H", "inout", "VDDIO", "VSSIO"},
      {"PAD_A_NOESD_H", "inout", "VDDIO", "VSSIO"}, {"SLOW", "input", "VCCD", "VSSD"},
      {"TIE_HI_ESD", "output", "VDDIO", "VSSIO"},  {"TIE_LO_ESD", "output", "VDDIO", "VSSIO"},
      {"VTRIP_SEL", "input", "VCCD", "VSSD"},
  };
  for (auto& pin : cell.pins) {
    if (pin.name == "OUT") pin.capacitance = capacitance.out_capacitance;
    if (pin.name == "OE_N") pin.capacitance = capacitance.oe_n_capacitance;
  }
  auto kit = liberty::parse_file(characterise::kit_liberty_path(setup.pad.cell, setup.corner.name));
  cell.thresholds = liberty::read_thresholds(kit);
  cell.pad_capacitance = pad_capacitance;
  cell.max_capacitance = loads.back();
  cell.max_input_transition = setup.grid.transitions.back();
  cell.pad_timing = {timing};
  cell.comment = "Written by vetrace characterise from its own ngspice runs: " + setup.pad.cell + ", corner " +
                 setup.corner.name + ", mode " + setup.mode.name + ", grid " + options.grid;
  write_file(library_path, liberty::write_liberty(cell));

  // functional model for signoff's logic check
  std::vector<std::string> supplies;
  for (const auto& supply : cell.supplies) supplies.push_back(supply.first);
  write_file("build/verilog/" + setup.pad.cell + ".v", 
             characterise::functional_model(setup.pad.cell, cell.pins, supplies,
                                            {liberty::normalise_sdf_cond(setup.mode.sdf_cond), rise[0][0], fall[0][0]}));
  std::cout << "== Liberty " << library_path << " (" << format_number(elapsed()) << " s)\n";
  return 0;
}

int command_report(const Options& options) {
  std::string library_path = "build/lib/" + options.corner + "/" + options.pad + ".lib";
  std::string kit_path = characterise::kit_liberty_path(options.pad, options.corner);
  auto written = liberty::parse_file(library_path);
  auto kit = liberty::parse_file(kit_path);
  auto result = report::kit_median(written, kit, options.pad);
  auto verdict = report::median_gate(result, options.limit);
  auto board = report::board_load_median(written, kit, options.pad);

  // Take the first /* ... */ line, which names the run that wrote the library
  std::string header;
  std::ifstream header_in(library_path);
  for (std::string line; header.empty() && std::getline(header_in, line);) {
    size_t open = line.find("/*");
    size_t close = open == std::string::npos ? open : line.find("*/", open + 2);
    if (close == std::string::npos) continue;
    header = line.substr(open + 2, close - open - 2);
    header.erase(0, header.find_first_not_of(' '));
    header.erase(header.find_last_not_of(' ') + 1);
  }
  if (header.empty()) throw std::runtime_error(library_path + ": no /* ... */ header line naming the run");

  // per point table, both alignments
  const std::vector<std::pair<std::string, const report::MedianResult*>> alignments = {
      {"equal_index", &result}, {"equal_board_load", &board.median}};
  std::ostringstream csv;
  csv << "alignment,arc,table,index_1,index_2,kit_index_2,written,kit,error_pct\n";
  for (const auto& [alignment, figures] : alignments) {
    for (const auto& point : figures->points) {
      csv << alignment << ",\"" << point.arc << "\"," << point.table << "," << point.index_1 << ","
          << point.index_2 << "," << point.kit_index_2 << "," << point.written << "," << point.kit << ","
          << point.error_pct << "\n";
    }
  }
  std::string base = "build/report/" + options.pad + "_" + options.corner;
  write_file(base + ".csv", csv.str());

  // summary of both alignments
  std::ostringstream md;
  md << "# Kit comparison of " << options.pad << " at " << options.corner << "\n\n";
  md << "The written library is `" << library_path << "`, headed \"" << header << "\". Each of its points is "
     << "compared with the kit's `" << fs::path(kit_path).filename().string() << "`, in the table of the same "
     << "arc and `when`.\n\n";
  md << "The gate compares at equal total index_2, PAD capacitance included, as the kit's tables are indexed. "
     << "The equal-board-load median shifts index_2 by the difference of the PAD capacitances, reading the kit "
     << "at index_2 - C_written + C_kit as OpenSTA does for one `set_load` on PAD, and is reported, not gated."
     << "\n\n";
  md << "| figure | points | value | limit | verdict |\n| --- | --- | --- | --- | --- |\n";
  md << "| PAD capacitance, written (pF) | | " << format_number(board.pad.written) << " | | |\n";
  md << "| PAD capacitance, kit (pF) | | " << format_number(board.pad.kit) << " | | |\n";
  md << "| median of absolute error at equal index (%) | " << result.points.size() << " | "
     << format_number(result.median_abs_pct) << " | " << format_number(options.limit) << " | "
     << (verdict.pass ? "pass" : "FAIL") << " |\n";
  md << "| median of absolute error at equal board load (%) | " << board.median.points.size() << " | "
     << format_number(board.median.median_abs_pct) << " | | reported |\n\n";

  // median per table for each alignment
  std::map<std::string, std::vector<double>> by_table[2];
  for (size_t k = 0; k < alignments.size(); k++)
    for (const auto& point : alignments[k].second->points)
      by_table[k][point.table].push_back(std::fabs(point.error_pct));
  md << "| table | points at equal index | median at equal index (%) | points at equal board load "
     << "| median at equal board load (%) |\n| --- | --- | --- | --- | --- |\n";
  for (const auto& table : report::judged_tables()) {
    md << "| " << table;
    for (auto& errors : by_table) {
      if (errors.count(table))
        md << " | " << errors[table].size() << " | " << format_number(report::median(errors[table]));
      else
        md << " | 0 | ";
    }
    md << " |\n";
  }

  // points outside the kit's range, per alignment
  for (const auto& [alignment, figures] : alignments) {
    if (figures->outside.empty()) continue;
    md << "\n" << figures->outside.size() << " written points lie below or above the kit's index range at "
       << (alignment == "equal_index" ? "equal index" : "equal board load")
       << " and are not compared, since the kit has no value there:\n\n";
    md << "| table | index_1 (ns) | index_2 (pF) | kit index_2 (pF) | written |\n| --- | --- | --- | --- | --- |\n";
    for (const auto& point : figures->outside) {
      md << "| " << point.table << " | " << format_number(point.index_1) << " | " << format_number(point.index_2)
         << " | " << format_number(point.kit_index_2) << " | " << format_number(point.written) << " |\n";
    }
  }
  write_file(base + ".md", md.str());
  std::cout << md.str();
  if (!verdict.pass) std::cerr << "kit median gate: " << verdict.message << "\n";
  return verdict.pass ? 0 : 1;
}

// One session over a fixed list against one fresh ngspice process per stimulus
int command_bench(const Options& options) {
  auto setup = make_setup(options);
  if (options.pad_capacitance <= 0) throw std::runtime_error("bench needs --pad-capacitance");
  setup.pad_capacitance = options.pad_capacitance;

  // run a slice of the list in a child process, one core
  auto run_slice = [&](int first, int count, const std::string& folder) {
    auto start = std::chrono::steady_clock::now();
    std::cout << std::flush;
    pid_t child = fork();
    if (child < 0) throw std::runtime_error("fork failed");
    if (child == 0) {
      try {
        characterise::Setup slice = setup;
        slice.run_root = folder;
        slice.first_stimulus = first;
        slice.stimulus_count = count;
        characterise::run_worker(slice, 0, 1);
        _exit(0);
      } catch (const std::exception& error) {
        std::cerr << "bench: " << error.what() << "\n";
        _exit(1);
      }
    }
    int status = 0;
    waitpid(child, &status, 0);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error("bench run failed in " + folder);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // refuse a slice whose stimuli did not all measure
    characterise::require_slice_ok(folder + "/w0/results.tsv", count);
    return seconds;
  };

  // time the same stimuli both ways
  std::string root = "build/runs/bench";
  std::cout << "bench: " << options.stimuli << " stimuli in one session\n";
  double session_seconds = run_slice(0, options.stimuli, root + "/session");
  double fresh_seconds = 0;
  for (int index = 0; index < options.stimuli; index++) {
    std::cout << "bench: stimulus " << index << " in a fresh process\n";
    fresh_seconds += run_slice(index, 1, root + "/fresh" + std::to_string(index));
  }

  std::ostringstream text;
  text << "stimuli\t" << options.stimuli << "\nsession_s\t" << session_seconds << "\nfresh_s\t" << fresh_seconds
       << "\nratio\t" << fresh_seconds / session_seconds << "\n";
  write_file(root + "/bench.tsv", text.str());
  std::cout << text.str();
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Options options = parse_options(argc, argv);
    if (options.command == "netlist") return command_netlist(options);
    if (options.command == "characterise") return command_characterise(options);
    if (options.command == "worker") return command_worker(options);
    if (options.command == "report") return command_report(options);
    if (options.command == "bench") return command_bench(options);
    std::cerr << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "vetrace: " << error.what() << "\n";
    return 2;
  }
}
