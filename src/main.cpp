// Vetrace command line
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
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
#include "check/direct.h"
#include "check/hand_disable.h"
#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "characterise/functional_model.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "netlist/prepare.h"
#include "report/files.h"
#include "report/kit_median.h"
#include "spice/session.h"
#include "verilog/specify_command.h"

namespace fs = std::filesystem;
using namespace vetrace;
using characterise::format_number;

namespace {

const char* usage = R"(usage: vetrace COMMAND [options]

  characterise   netlist, pin capacitance and float check, data, enable and disable arcs of one mode,
                 Liberty in build/lib (default job)
  library        the same for every mode of the pad on the full grid, Liberty in build/library
  netlist        write build/netlist/PAD.sp from the kit's SPICE
  report         kit-median gate of a written Liberty against the kit's
  direct         re-simulate one table of the written Liberty at one point and compare
  check-disable  re-simulate every disable table on and off the grid, with the hand-calculated RC
  bench          one session against a fresh ngspice process per stimulus
  specify        paths, timing checks, per-state delays and structural findings of Verilog specify blocks
                 (vetrace specify [FILE...] [-D NAME[=BODY]] [-I DIR] [--output DIR] [--counts] [--repeat N]; with no FILE,
                 the kit's sky130_fd_io.v with USE_POWER_PINS defined)
  worker         one worker of characterise (started by characterise)

options:
  --pad NAME       default sky130_fd_io__top_gpiov2
  --corner NAME    default tt_tt_025C_1v80_3v30
  --mode NAME      default push_pull
  --grid NAME      ci (default) or full
  --workers N      default 2
  --arcs LIST      arcs to characterise, default data,enable,disable
  --limit PCT      kit-median limit for report, default 25
  --library PATH   Liberty for direct, check-disable and report, default build/lib/CORNER/PAD.lib
  --arc NAME       direct: data, enable or disable
  --table NAME     direct: cell_rise, rise_transition, cell_fall, fall_transition or all
  --transition NS  direct: index_1 point
  --load PF        direct: index_2 point, total PAD capacitance (not for disable)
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
  bool grid_given = false;
  std::string library;
  std::string arc;
  std::string arcs = "data,enable,disable";
  std::string table = "all";
  double transition = -1;
  double load = -1;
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
    else if (key == "--grid") {
      options.grid = value;
      options.grid_given = true;
    }
    else if (key == "--library") options.library = value;
    else if (key == "--arc") options.arc = value;
    else if (key == "--arcs") options.arcs = value;
    else if (key == "--table") options.table = value;
    else if (key == "--transition") options.transition = std::stod(value);
    else if (key == "--load") options.load = std::stod(value);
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

std::string library_path_of(const Options& options) {
  if (!options.library.empty()) return options.library;
  return "build/lib/" + options.corner + "/" + options.pad + ".lib";
}

void write_file(const std::string& path, const std::string& text) { report::write_whole_file(path, text); }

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

  // arcs in the order given
  setup.arcs.clear();
  std::stringstream list(options.arcs);
  for (std::string name; std::getline(list, name, ',');) setup.arcs.push_back(characterise::parse_arc(name));
  if (setup.arcs.empty()) throw std::runtime_error("--arcs names no arc");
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
                                     "--mode", options.mode, "--grid", options.grid, "--arcs", options.arcs,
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

// Arc of the written Liberty for one arc kind of a mode
liberty::TimingTables arc_header(const characterise::Mode& mode, characterise::ArcKind arc) {
  liberty::TimingTables timing;
  if (arc == characterise::ArcKind::data) {
    timing.related_pin = "OUT";
    timing.timing_type = "combinational";
    timing.timing_sense = "positive_unate";
    timing.when = mode.when;
    timing.sdf_cond = mode.sdf_cond;
    return timing;
  }
  timing.related_pin = "OE_N";
  timing.timing_type = arc == characterise::ArcKind::enable ? "three_state_enable" : "three_state_disable";
  timing.timing_sense = arc == characterise::ArcKind::enable ? "negative_unate" : "positive_unate";
  timing.when = mode.switch_when;
  timing.sdf_cond = mode.switch_sdf_cond;
  return timing;
}

std::string arc_title(const std::string& cell, const characterise::Mode& mode, characterise::ArcKind arc) {
  auto timing = arc_header(mode, arc);
  return cell + " " + timing.related_pin + "->PAD " + timing.timing_type + " " + mode.name;
}

struct BuiltArc {
  std::string title;
  bool ok = false;
  std::string missing;
  liberty::TimingTables timing;
};

// Tables of one arc from its grid points, judged at its between points
BuiltArc build_arc(const characterise::Setup& setup, characterise::ArcKind arc,
                   const std::vector<characterise::DataResult>& results, const std::vector<double>& loads) {
  BuiltArc built;
  built.title = arc_title(setup.pad.cell, setup.mode, arc);
  built.timing = arc_header(setup.mode, arc);
  liberty::TimingTables& timing = built.timing;
  bool one_dimensional = arc == characterise::ArcKind::disable;
  timing.index_1 = setup.grid.transitions;
  if (!one_dimensional) timing.index_2 = loads;
  size_t rows = timing.index_1.size(), columns = one_dimensional ? 1 : loads.size();
  std::vector<std::vector<double>> rise(rows, std::vector<double>(columns)), rise_slew = rise, fall = rise,
                                   fall_slew = rise;

  // place each grid result, listing failed points
  for (const auto& result : results) {
    if (result.stimulus.kind != characterise::StimulusKind::grid) continue;
    if (!result.ok) {
      built.missing += built.title + ": stimulus " + std::to_string(result.stimulus.index) + ": " + result.message + "\n";
      continue;
    }
    size_t i = result.stimulus.index / columns, j = result.stimulus.index % columns;
    rise[i][j] = result.rise.delay;
    rise_slew[i][j] = result.rise.transition;
    fall[i][j] = result.fall.delay;
    fall_slew[i][j] = result.fall.transition;
  }
  if (!built.missing.empty()) return built;
  timing.cell_rise = rise;
  timing.rise_transition = rise_slew;
  timing.cell_fall = fall;
  timing.fall_transition = fall_slew;

  // the disable arc's points off the grid are judged by check-disable in a fresh session
  if (one_dimensional) {
    built.ok = true;
    return built;
  }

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
  bool within = true;
  for (const auto& result : results) {
    if (result.stimulus.kind != characterise::StimulusKind::between) continue;
    if (!result.ok) {
      built.missing += built.title + ": between-point stimulus " + std::to_string(result.stimulus.index) + ": " +
                       result.message + "\n";
      return built;
    }
    double direct[4] = {result.rise.delay, result.rise.transition, result.fall.delay, result.fall.transition};
    for (int k = 0; k < 4; k++) {
      double interpolated = tables[k].lookup(result.stimulus.transition, result.stimulus.total_load);
      double error = (interpolated - direct[k]) / direct[k] * 100;
      between << result.stimulus.transition << "\t" << result.stimulus.total_load << "\t" << names[k] << "\t"
              << direct[k] << "\t" << interpolated << "\t" << error << "\n";
      within = within && check::within_arc_bound(interpolated, direct[k]);
      if (std::fabs(error) > std::fabs(worst)) {
        worst = error;
        worst_where = std::string(names[k]) + " at " + format_number(result.stimulus.transition) + " ns, " +
                      format_number(result.stimulus.total_load) + " pF";
      }
    }
  }
  write_file(setup.run_root + "/between_" + characterise::arc_name(arc) + ".tsv", between.str());
  std::cout << "  " << built.title << ": worst between-point error " << format_number(worst) << " % ("
            << worst_where << ")\n";

  // the unseen-point gate, 5 percent or 2 ps as signoff's arc bound
  if (!within) {
    built.missing += built.title + ": between-point error " + format_number(worst) + " % at " + worst_where +
                     " is past 5 % and 2 ps\n";
    return built;
  }
  built.ok = true;
  return built;
}

// Pins of gpiov2 in the netlist's order, with their supplies
std::vector<liberty::PinDescription> gpiov2_pins() {
  return {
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
}

// Netlist, pins, every arc of the given modes on all workers, and one Liberty of the arcs that pass
int characterise_modes(Options options, const std::vector<std::string>& modes, const std::string& library_path,
                       bool write_model) {
  auto started = std::chrono::steady_clock::now();
  auto elapsed = [&] {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  };

  // remove the outputs of an earlier run, so a failure leaves none behind
  std::string missing_path = fs::path(library_path).replace_extension(".missing").string();
  std::string model_path = "build/verilog/" + options.pad + ".v";
  fs::remove(library_path);
  fs::remove(missing_path);
  if (write_model) fs::remove(model_path);

  // prepare the netlist
  std::cout << "== netlist\n";
  command_netlist(options);
  options.mode = modes.front();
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

  // every arc of every mode on all workers
  std::vector<double> loads{characterise::lightest_load(pad_capacitance)};
  for (double load : setup.grid.total_loads) loads.push_back(load);
  std::vector<liberty::TimingTables> written;
  std::string missing;
  std::map<characterise::ArcKind, liberty::TimingTables> model_arcs;
  characterise::Mode model_mode;
  for (const auto& mode : modes) {
    options.mode = mode;
    auto mode_setup = make_setup(options);
    mode_setup.pad_capacitance = pad_capacitance;
    std::cout << "== " << mode << ": data, enable and disable arcs on " << options.workers << " workers ("
              << format_number(elapsed()) << " s)\n";
    run_workers(options, pad_capacitance);
    for (auto arc : mode_setup.arcs) {
      auto results = characterise::merge_results(mode_setup, options.workers, arc);
      std::string text;
      for (const auto& result : results) text += characterise::result_line(result);
      write_file(mode_setup.run_root + "/merged_" + characterise::arc_name(arc) + ".tsv", text);

      // an arc that misses is left out and listed
      auto built = build_arc(mode_setup, arc, results, loads);
      if (!built.ok) {
        missing += built.missing;
        std::cerr << built.missing;
        continue;
      }
      written.push_back(built.timing);
      if (mode == modes.front()) {
        model_arcs[arc] = built.timing;
        model_mode = mode_setup.mode;
      }
    }
  }
  if (!missing.empty()) write_file(missing_path, missing);
  if (written.empty()) throw std::runtime_error("no arc passed; nothing is written");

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
  cell.pins = gpiov2_pins();
  for (auto& pin : cell.pins) {
    if (pin.name == "OUT") pin.capacitance = capacitance.out_capacitance;
    if (pin.name == "OE_N") pin.capacitance = capacitance.oe_n_capacitance;
  }
  auto kit = liberty::parse_file(characterise::kit_liberty_path(setup.pad.cell, setup.corner.name));
  cell.thresholds = liberty::read_thresholds(kit);
  cell.pad_capacitance = pad_capacitance;
  cell.max_capacitance = loads.back();
  cell.max_input_transition = setup.grid.transitions.back();
  cell.pad_timing = written;
  std::string mode_list;
  for (const auto& mode : modes) mode_list += (mode_list.empty() ? "" : ", ") + mode;
  cell.comment = "Written by vetrace " + options.command + " from its own ngspice runs: " + setup.pad.cell +
                 ", corner " + setup.corner.name + ", modes " + mode_list + ", grid " + options.grid;
  write_file(library_path, liberty::write_liberty(cell));
  std::cout << "== Liberty " << library_path << ", " << written.size() << " arcs (" << format_number(elapsed())
            << " s)\n";

  // functional model for signoff's logic check
  // take the first point of each table, with the OE_N path only when both tri-state arcs are written
  if (write_model && model_arcs.count(characterise::ArcKind::data)) {
    std::vector<std::string> supplies;
    for (const auto& supply : cell.supplies) supplies.push_back(supply.first);
    const auto& data = model_arcs.at(characterise::ArcKind::data);
    characterise::PathDelay data_delay{liberty::normalise_sdf_cond(model_mode.sdf_cond), data.cell_rise[0][0],
                                       data.cell_fall[0][0]};
    std::string model;
    if (model_arcs.count(characterise::ArcKind::enable) && model_arcs.count(characterise::ArcKind::disable)) {
      const auto& enable = model_arcs.at(characterise::ArcKind::enable);
      const auto& disable = model_arcs.at(characterise::ArcKind::disable);
      characterise::TriStateDelay tri_state{liberty::normalise_sdf_cond(model_mode.switch_sdf_cond),
                                            enable.cell_rise[0][0], enable.cell_fall[0][0],
                                            disable.cell_rise[0][0], disable.cell_fall[0][0]};
      model = characterise::functional_model(setup.pad.cell, cell.pins, supplies, data_delay, tri_state);
    } else {
      std::cerr << "vetrace: the functional model has no OE_N path, since an enable or disable arc is missing\n";
      model = characterise::functional_model(setup.pad.cell, cell.pins, supplies, data_delay);
    }
    write_file(model_path, model);
  }
  if (!missing.empty()) {
    std::cerr << "vetrace: arcs left out of the library are listed in " << missing_path << "\n";
    return 1;
  }
  return 0;
}

int command_characterise(const Options& options) {
  return characterise_modes(options, {options.mode}, library_path_of(options), true);
}

// Every mode of the pad on the full grid, outside CI
int command_library(Options options) {
  if (!options.grid_given) options.grid = "full";
  std::vector<std::string> modes;
  for (const auto& mode : characterise::find_pad(options.pad).modes) modes.push_back(mode.name);
  std::string path = options.library.empty() ? "build/library/" + options.corner + "/" + options.pad + ".lib"
                                             : options.library;
  return characterise_modes(options, modes, path, false);
}

// An index a 1-D table lacks is left blank
std::string index_text(double value) { return std::isnan(value) ? "" : format_number(value); }

int command_report(const Options& options) {
  std::string library_path = library_path_of(options);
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
  csv << "alignment,arc,timing_type,table,index_1,index_2,kit_index_2,written,kit,error_pct\n";
  for (const auto& [alignment, figures] : alignments) {
    for (const auto& point : figures->points) {
      csv << alignment << ",\"" << point.arc << "\"," << point.timing_type << "," << point.table << ","
          << index_text(point.index_1) << "," << index_text(point.index_2) << "," << index_text(point.kit_index_2)
          << "," << point.written << "," << point.kit << "," << point.error_pct << "\n";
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

  // median per timing_type for each alignment
  md << "\n| timing_type | points at equal index | median at equal index (%) | points at equal board load "
     << "| median at equal board load (%) | tables not compared |\n| --- | --- | --- | --- | --- | --- |\n";
  for (const auto& type : result.by_arc_type) {
    md << "| " << type.timing_type << " | " << type.points << " | " << format_number(type.median_abs_pct);
    auto board_type = std::find_if(board.median.by_arc_type.begin(), board.median.by_arc_type.end(),
                                   [&](const report::ArcTypeMedian& other) { return other.timing_type == type.timing_type; });
    if (board_type != board.median.by_arc_type.end())
      md << " | " << board_type->points << " | " << format_number(board_type->median_abs_pct);
    else
      md << " | 0 | ";
    md << " | " << type.not_compared_tables << " |\n";
  }
  md << "\nA written three_state_disable table is one-dimensional in input transition, with no load "
     << "capacitor on PAD. It is compared with the kit's disable table at the kit's lightest index_2, which is "
     << "as close as the kit comes to no load.\n";

  // tables the kit gives no value for
  if (!result.not_compared.empty()) {
    md << "\n" << result.not_compared.size() << " written tables are not compared, since the kit gives no "
       << "measurement for them:\n\n| arc | timing_type | table | written points | reason |\n"
       << "| --- | --- | --- | --- | --- |\n";
    for (const auto& table : result.not_compared) {
      md << "| " << table.arc << " | " << table.timing_type << " | " << table.table << " | " << table.written_points
         << " | " << table.reason << " |\n";
    }
  }

  // points outside the kit's range, per alignment
  for (const auto& [alignment, figures] : alignments) {
    if (figures->outside.empty()) continue;
    md << "\n" << figures->outside.size() << " written points lie below or above the kit's index range at "
       << (alignment == "equal_index" ? "equal index" : "equal board load")
       << " and are not compared, since the kit has no value there:\n\n";
    md << "| table | index_1 (ns) | index_2 (pF) | kit index_2 (pF) | written |\n| --- | --- | --- | --- | --- |\n";
    for (const auto& point : figures->outside) {
      md << "| " << point.table << " | " << index_text(point.index_1) << " | " << index_text(point.index_2)
         << " | " << index_text(point.kit_index_2) << " | " << format_number(point.written) << " |\n";
    }
  }
  write_file(base + ".md", md.str());
  std::cout << md.str();
  if (!verdict.pass) std::cerr << "kit median gate: " << verdict.message << "\n";
  return verdict.pass ? 0 : 1;
}

// Setup, written library and PAD capacitance for a run against a written Liberty
struct WrittenRun {
  characterise::Setup setup;
  liberty::Group library;
  std::string library_path;
};

WrittenRun written_run(const Options& options) {
  WrittenRun run;
  run.setup = make_setup(options);
  run.library_path = library_path_of(options);
  if (!fs::exists(run.library_path)) throw std::runtime_error("no written library " + run.library_path);
  run.library = liberty::parse_file(run.library_path);
  run.setup.pad_capacitance = check::written_pad_capacitance(run.library, run.setup.pad.cell);
  return run;
}

const char* table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// The four figures of a result in the order of table_names
std::vector<double> result_figures(const characterise::DataResult& result) {
  return {result.rise.delay, result.rise.transition, result.fall.delay, result.fall.transition};
}

// Compare the wanted tables of one arc with one direct result
std::vector<check::Comparison> compare_tables(const WrittenRun& run, const liberty::Group& timing,
                                              const std::string& wanted, const characterise::DataResult& result) {
  std::vector<check::Comparison> comparisons;
  auto figures = result_figures(result);
  for (int k = 0; k < 4; k++) {
    if (wanted != "all" && wanted != table_names[k]) continue;
    auto groups = timing.children_of(table_names[k]);
    if (groups.size() != 1) {
      throw std::runtime_error(timing.where() + "the arc has " + std::to_string(groups.size()) + " " +
                               table_names[k] + " tables");
    }
    liberty::Table table = liberty::table_from_group(*groups.front(), run.library);
    double written = table.lookup(result.stimulus.transition, result.stimulus.total_load);
    comparisons.push_back(check::compare_point(table_names[k], result.stimulus.transition,
                                               result.stimulus.total_load, written, figures[k]));
  }
  if (comparisons.empty()) throw std::runtime_error("no table named " + wanted);
  return comparisons;
}

std::string comparison_line(const check::Comparison& comparison, const std::string& label) {
  std::ostringstream line;
  line << comparison.table << " at " << format_number(comparison.transition) << " ns";
  if (comparison.total_load > 0) line << ", " << format_number(comparison.total_load) << " pF";
  if (!label.empty()) line << " (" << label << ")";
  line << ": written " << format_number(comparison.written) << " ns, direct " << format_number(comparison.direct)
       << " ns, " << format_number(comparison.error_pct) << " %"
       << (comparison.pass ? ", within 5 % or 2 ps" : ", FAILED: wrong value, past 5 % and 2 ps");
  return line.str();
}

// Re-simulate one table of the written Liberty at one point
int command_direct(const Options& options) {
  auto arc = characterise::parse_arc(options.arc);
  auto run = written_run(options);
  if (!(options.transition > 0)) throw std::runtime_error("direct needs --transition");
  characterise::Stimulus stimulus;
  stimulus.transition = options.transition;
  if (arc != characterise::ArcKind::disable) {
    if (!(options.load > run.setup.pad_capacitance)) {
      throw std::runtime_error("direct needs --load above the PAD capacitance " +
                               format_number(run.setup.pad_capacitance) + " pF");
    }
    stimulus.total_load = options.load;
    stimulus.external_load = options.load - run.setup.pad_capacitance;
  }
  auto header = arc_header(run.setup.mode, arc);
  const liberty::Group& timing =
      check::find_pad_arc(run.library, run.setup.pad.cell, header.related_pin, header.timing_type, header.when);

  // run the point in its own session
  std::string folder = "build/runs/direct/" + characterise::arc_name(arc);
  fs::create_directories(folder);
  std::cout << "direct: " << arc_title(run.setup.pad.cell, run.setup.mode, arc) << " from " << run.library_path
            << "\n";
  spice::Session session(folder + "/session.log", false);
  session.load(characterise::arc_deck(run.setup, arc, stimulus));
  auto result = characterise::run_stimulus(session, run.setup, arc, stimulus);

  // compare and report
  bool pass = true;
  for (const auto& comparison : compare_tables(run, timing, options.table, result)) {
    std::cout << "direct: " << comparison_line(comparison, "") << "\n";
    pass = pass && comparison.pass;
  }
  return pass ? 0 : 1;
}

// Every disable table on a grid point, between two points and in the last interval, and the hand RC
int command_check_disable(const Options& options) {
  auto run = written_run(options);
  auto header = arc_header(run.setup.mode, characterise::ArcKind::disable);
  const liberty::Group& timing =
      check::find_pad_arc(run.library, run.setup.pad.cell, header.related_pin, header.timing_type, header.when);
  auto rise_groups = timing.children_of("cell_rise");
  if (rise_groups.size() != 1) throw std::runtime_error(timing.where() + "the disable arc needs one cell_rise table");
  auto index = liberty::table_from_group(*rise_groups.front(), run.library).index_1;
  if (index.size() < 2) throw std::runtime_error(timing.where() + "the disable tables need two transitions");

  // take the first grid point, the middle of the first interval and of the last
  size_t last = index.size() - 1;
  std::vector<std::pair<std::string, double>> points = {
      {"grid point", index.front()},
      {"between points", 0.5 * (index[0] + index[1])},
      {"last interval", 0.5 * (index[last - 1] + index[last])},
  };

  // run every point in one session
  std::string folder = "build/check/disable";
  fs::create_directories(folder);
  spice::Session session(folder + "/session.log", false);
  characterise::Stimulus first;
  first.transition = points.front().second;
  session.load(characterise::arc_deck(run.setup, characterise::ArcKind::disable, first));
  std::ostringstream tsv;
  tsv << "point\ttable\ttransition_ns\twritten_ns\tdirect_ns\terror_pct\tverdict\n";
  bool pass = true;
  characterise::DataResult at_grid;
  for (const auto& [label, transition] : points) {
    characterise::Stimulus stimulus;
    stimulus.transition = transition;
    std::cout << "check-disable: " << label << ", " << format_number(transition) << " ns\n";
    auto result = characterise::run_stimulus(session, run.setup, characterise::ArcKind::disable, stimulus);
    if (label == "grid point") at_grid = result;
    for (const auto& comparison : compare_tables(run, timing, "all", result)) {
      std::cout << "check-disable: " << comparison_line(comparison, label) << "\n";
      tsv << label << "\t" << comparison.table << "\t" << comparison.transition << "\t" << comparison.written << "\t"
          << comparison.direct << "\t" << comparison.error_pct << "\t" << (comparison.pass ? "pass" : "FAIL") << "\n";
      pass = pass && comparison.pass;
    }
  }

  // the transitions against the PAD's RC through the pull, a factor of 1.5 either way
  const double hand_limit = 1.5;
  for (bool falling : {false, true}) {
    const auto& thresholds = falling ? run.setup.fall : run.setup.rise;
    double hand = check::pull_transition_ns(run.setup.pull_up_ohm, run.setup.pad_capacitance,
                                            thresholds.slew_lower_pct, thresholds.slew_upper_pct,
                                            thresholds.slew_derate, falling);
    double measured = falling ? at_grid.fall.transition : at_grid.rise.transition;
    auto verdict = check::compare_with_hand(falling ? "fall_transition (1 to Z)" : "rise_transition (0 to Z)",
                                            measured, hand, hand_limit);
    std::cout << "check-disable: " << verdict.message << "\n";
    tsv << "hand RC\t" << (falling ? "fall_transition" : "rise_transition") << "\t" << at_grid.stimulus.transition
        << "\t" << hand << "\t" << measured << "\t" << (verdict.ratio - 1) * 100 << "\t"
        << (verdict.pass ? "pass" : "FAIL") << "\n";
    pass = pass && verdict.pass;
  }
  write_file(folder + "/disable.tsv", tsv.str());

  // compare the slots with the hand-written deck at 0.01 ns
  std::cout << "check-disable: hand-written deck " << check::hand_deck << "\n" << std::flush;
  bool hand_pass = false;
  try {
    hand_pass = check::run_hand_disable(run.setup.project_root, run.library_path, run.setup.pad.cell,
                                        folder + "/hand") == 0;
  } catch (const check::HandError& error) {
    std::cout << "check-disable: hand-written deck could not run: " << error.what() << "\n";
  }
  pass = pass && hand_pass;
  std::cout << "check-disable: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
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
        slice.arcs.assign(1, characterise::ArcKind::data);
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
    characterise::require_slice_ok(folder + "/w0/" + characterise::results_file(characterise::ArcKind::data), count);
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
  if (argc > 1 && std::string(argv[1]) == "specify")
    return verilog::run_specify(std::vector<std::string>(argv + 2, argv + argc), std::cout, std::cerr);
  try {
    Options options = parse_options(argc, argv);
    if (options.command == "netlist") return command_netlist(options);
    if (options.command == "characterise") return command_characterise(options);
    if (options.command == "library") return command_library(options);
    if (options.command == "direct") return command_direct(options);
    if (options.command == "check-disable") return command_check_disable(options);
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
