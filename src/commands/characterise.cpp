// Characterise, library, netlist and worker commands
#include "commands/characterise.h"

#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "characterise/arcs.h"
#include "characterise/bench.h"
#include "characterise/deck.h"
#include "characterise/functional_model.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "netlist/prepare.h"
#include "files/files.h"
#include "commands/sdf.h"
#include "report/kit_median.h"

namespace fs = std::filesystem;

namespace vetrace::characterise {

int command_netlist(const Options& options) {
  auto pad = find_pad(options.pad);
  auto prepared = netlist::prepare(kit_spice_path(), pad.cell, pad.substitutions);
  netlist::write_prepared(prepared, netlist_path(pad.cell));
  std::cout << "netlist: " << netlist_path(pad.cell) << ", " << prepared.subckts.size() << " subcircuits, "
            << prepared.applied.size() << " substitution(s)\n";
  for (const auto& applied : prepared.applied) {
    std::cout << "  " << applied.substitution.subckt << " " << applied.substitution.instance << ": "
              << applied.substitution.from_model << " -> " << applied.substitution.to_model << "\n";
  }
  return 0;
}

int command_worker(const Options& options) {
  if (options.worker < 0 || options.worker >= options.workers) throw std::runtime_error("bad --worker");
  if (options.pad_capacitance <= 0) throw std::runtime_error("worker needs --pad-capacitance");
  auto setup = make_setup(options);
  run_worker(setup, options.worker, options.workers);
  return 0;
}

namespace {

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

}  // namespace

namespace {

struct BuiltArc {
  std::string title;
  bool ok = false;
  std::string missing;
  liberty::TimingTables timing;
};

// Tables of one arc from its grid points, judged at its between points
BuiltArc build_arc(const Setup& setup, ArcKind arc,
                   const std::vector<DataResult>& results, const std::vector<double>& loads) {
  BuiltArc built;
  built.title = arc_title(setup.pad.cell, setup.mode, arc);
  built.timing = arc_header(setup.mode, arc);
  liberty::TimingTables& timing = built.timing;
  bool one_dimensional = arc == ArcKind::disable;
  timing.index_1 = setup.grid.transitions;
  if (!one_dimensional) timing.index_2 = loads;
  size_t rows = timing.index_1.size(), columns = one_dimensional ? 1 : loads.size();
  std::vector<std::vector<double>> rise(rows, std::vector<double>(columns)), rise_slew = rise, fall = rise,
                                   fall_slew = rise;

  // place each grid result, listing failed points
  for (const auto& result : results) {
    if (result.stimulus.kind != StimulusKind::grid) continue;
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
    if (result.stimulus.kind != StimulusKind::between) continue;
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
  files::write_whole_file(setup.run_root + "/between_" + arc_name(arc) + ".tsv", between.str());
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

}  // namespace


namespace {

// Write the pin figures of a run, one per line
void write_pins_table(const CapacitanceResult& capacitance, const std::string& path) {
  std::ostringstream text;
  text << "figure\tvalue\n" << "pad_charge_over_swing_pF\t" << capacitance.charge_over_swing << "\n";
  for (size_t k = 0; k < capacitance.ac_bias.size(); k++)
    text << "pad_ac_at_" << format_number(capacitance.ac_bias[k]) << "V_pF\t" << capacitance.ac_values[k] << "\n";
  text << "pad_ac_mean_pF\t" << capacitance.ac_average << "\n";
  for (const auto& ramp : capacitance.ramps) {
    text << ramp.pin << "_" << (ramp.edge == Edge::rise ? "rise" : "fall") << "_" << ramp.state << "_pF\t"
         << ramp.capacitance << "\n";
  }
  text << "OUT_mean_pF\t" << capacitance.out_capacitance << "\n";
  text << "OE_N_mean_pF\t" << capacitance.oe_n_capacitance << "\n";
  for (const auto& release : capacitance.releases) {
    text << "release_" << (release.toward == Edge::rise ? "up" : "down") << "_" << release.state << "_ns\t"
         << release.settle << "\n";
  }
  if (!capacitance.releases.empty()) {
    text << "release_hand_ns\t" << capacitance.releases.front().hand << "\n";
    text << "release_floor_ns\t" << capacitance.releases.front().floor << "\n";
    text << "release_limit_ns\t" << capacitance.releases.front().limit << "\n";
  }
  files::write_whole_file(path, text.str());
}

// PAD, OUT and OE_N capacitance and the float check, failing the run on a miss
CapacitanceResult measure_pins(const Setup& setup) {
  auto capacitance = run_pins(setup, setup.run_root + "/pins");
  double ac_error = (capacitance.ac_average - capacitance.charge_over_swing) / capacitance.charge_over_swing * 100;
  std::cout << "  PAD charge over swing " << format_number(capacitance.charge_over_swing) << " pF, AC mean "
            << format_number(capacitance.ac_average) << " pF (" << format_number(ac_error) << " %)\n";
  std::cout << "  OUT " << format_number(capacitance.out_capacitance) << " pF, OE_N "
            << format_number(capacitance.oe_n_capacitance) << " pF, charge over swing\n";
  write_pins_table(capacitance, setup.run_root + "/pins.tsv");
  if (std::fabs(ac_error) > 10)
    throw std::runtime_error("PAD capacitance by charge and by AC differ by " + format_number(ac_error) + " %");

  // check that PAD follows the pull to each rail with the driver off
  bool floats = true;
  for (const auto& release : capacitance.releases) {
    std::cout << "  float check: " << release.message << (release.pass ? "" : ", FAILED") << "\n";
    floats = floats && release.pass;
  }
  if (!floats) throw std::runtime_error("float check failed: PAD does not follow the pull with OE_N high");
  return capacitance;
}

// Arcs of every mode that pass their between points, and those left out
struct MeasuredArcs {
  std::vector<liberty::TimingTables> arcs;
  std::string missing;
  std::map<ArcKind, liberty::TimingTables> first_mode;
  Mode model_mode;
};

MeasuredArcs measure_modes(Options options, const std::vector<std::string>& modes, double pad_capacitance,
                           const std::vector<double>& loads, const std::function<double()>& elapsed) {
  MeasuredArcs measured;
  for (const auto& mode : modes) {
    options.mode = mode;
    auto mode_setup = make_setup(options);
    mode_setup.pad_capacitance = pad_capacitance;
    std::cout << "== " << mode << ": data, enable and disable arcs on " << options.workers << " workers ("
              << format_number(elapsed()) << " s)\n";

    // say where each arc's conditions come from
    for (const auto& spec : mode_setup.mode.arcs) {
      if (spec.no_path.empty()) {
        std::cout << "  " << arc_name(spec.kind) << " arc: when and sdf_cond from the kit's Verilog path at line "
                  << spec.kit_line << "\n";
      } else {
        std::cout << "  " << arc_name(spec.kind) << " arc: no Verilog path, " << spec.no_path
                  << ", so it is characterised in the description's own state\n";
      }
    }
    run_workers(options, pad_capacitance);
    for (auto arc : mode_setup.arcs) {
      auto results = merge_results(mode_setup, options.workers, arc);
      std::string text;
      for (const auto& result : results) text += result_line(result);
      files::write_whole_file(mode_setup.run_root + "/merged_" + arc_name(arc) + ".tsv", text);

      // leave out and list an arc that misses
      auto built = build_arc(mode_setup, arc, results, loads);
      if (!built.ok) {
        measured.missing += built.missing;
        std::cerr << built.missing;
        continue;
      }
      measured.arcs.push_back(built.timing);
      if (mode == modes.front()) {
        measured.first_mode[arc] = built.timing;
        measured.model_mode = mode_setup.mode;
      }
    }
  }
  return measured;
}

liberty::CellDescription describe_cell(const Setup& setup, const CapacitanceResult& capacitance,
                                       double pad_capacitance, const std::vector<double>& loads,
                                       const liberty::Group& kit) {
  liberty::CellDescription cell;
  cell.cell = setup.pad.cell;
  cell.corner = setup.corner.name;
  cell.library_name = setup.pad.cell + "_" + setup.corner.name;
  cell.description = setup.pad.description;
  cell.process = setup.corner.section;
  cell.temperature = setup.corner.temperature;
  cell.nominal_voltage = setup.corner.vccd;
  cell.supplies = pad_supplies(setup.pad, setup.corner);
  cell.pins = pad_pins(setup.pad);
  for (auto& pin : cell.pins) {
    if (pin.name == "OUT") pin.capacitance = capacitance.out_capacitance;
    if (pin.name == "OE_N") pin.capacitance = capacitance.oe_n_capacitance;
  }
  cell.thresholds = liberty::read_thresholds(kit);
  cell.pad_capacitance = pad_capacitance;
  cell.max_capacitance = loads.back();
  cell.max_input_transition = setup.grid.transitions.back();
  return cell;
}

// Functional model for signoff's logic check, from the first point of each released table. The OE_N path needs
// the enable arc, and its turn-off slots the disable arc.
void write_model(const liberty::CellDescription& cell, const MeasuredArcs& measured,
                 const std::set<std::string>& released_types, const std::string& model_path) {
  auto released = [&](ArcKind arc) {
    auto found = measured.first_mode.find(arc);
    return found != measured.first_mode.end() && released_types.count(found->second.timing_type) > 0;
  };
  if (!released(ArcKind::data)) {
    std::cerr << "vetrace: no functional model is written, since the data arc is not released\n";
    return;
  }
  std::vector<std::string> supplies;
  for (const auto& supply : cell.supplies) supplies.push_back(supply.first);
  const auto& data = measured.first_mode.at(ArcKind::data);
  PathDelay data_delay{liberty::normalise_sdf_cond(measured.model_mode.sdf_cond), data.cell_rise[0][0],
                       data.cell_fall[0][0]};
  std::string model;
  if (released(ArcKind::enable)) {
    const auto& enable = measured.first_mode.at(ArcKind::enable);
    TriStateDelay tri_state{liberty::normalise_sdf_cond(measured.model_mode.switch_sdf_cond),
                            enable.cell_rise[0][0], enable.cell_fall[0][0], 0, 0, false};
    if (released(ArcKind::disable)) {
      const auto& disable = measured.first_mode.at(ArcKind::disable);
      tri_state.disable_rise_ns = disable.cell_rise[0][0];
      tri_state.disable_fall_ns = disable.cell_fall[0][0];
      tri_state.turn_off = true;
    } else {
      std::cerr << "vetrace: the functional model's OE_N path has the enable delays alone, since the disable arc is "
                   "not released\n";
    }
    model = functional_model(cell.cell, cell.pins, supplies, data_delay, tri_state);
  } else {
    std::cerr << "vetrace: the functional model has no OE_N path, since the enable arc is not released\n";
    model = functional_model(cell.cell, cell.pins, supplies, data_delay);
  }
  files::write_whole_file(model_path, model);
}

// Output files of one run
struct RunFiles {
  std::string measured, released, missing, model;
};

// Netlist, pins, every arc of the given modes on all workers, the measured Liberty, and the released Liberty of
// the arc types that pass the kit-median gate
int characterise_modes(Options options, const std::vector<std::string>& modes, const RunFiles& files) {
  auto started = std::chrono::steady_clock::now();
  std::function<double()> elapsed = [&] {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  };

  // remove the outputs of an earlier run, so a failure leaves none behind
  for (const auto& path : {files.measured, files.released, files.missing, files.model})
    if (!path.empty()) fs::remove(path);
  for (const auto& path : {files.measured, files.released}) fs::remove(liberty::contents_path_of(path));

  // prepare the netlist
  std::cout << "== netlist\n";
  command_netlist(options);
  options.mode = modes.front();
  auto setup = make_setup(options);
  fs::create_directories(setup.run_root);

  // measure the pins
  std::cout << "== pins (" << format_number(elapsed()) << " s)\n";
  auto capacitance = measure_pins(setup);
  double pad_capacitance = std::round(capacitance.charge_over_swing * 1e6) / 1e6;

  // measure every arc of every mode
  std::vector<double> loads{lightest_load(pad_capacitance)};
  for (double load : setup.grid.total_loads) loads.push_back(load);
  auto measured = measure_modes(options, modes, pad_capacitance, loads, elapsed);
  if (measured.arcs.empty()) {
    if (!measured.missing.empty()) files::write_whole_file(files.missing, measured.missing);
    throw std::runtime_error("no arc passed; nothing is written");
  }

  // write the measured Liberty
  auto kit = liberty::parse_file(kit_liberty_path(setup.pad.cell, setup.corner.name));
  auto cell = describe_cell(setup, capacitance, pad_capacitance, loads, kit);
  std::string mode_list;
  for (const auto& mode : modes) mode_list += (mode_list.empty() ? "" : ", ") + mode;
  std::string run = "vetrace " + options.command + " from its own ngspice runs: " + setup.pad.cell + ", corner " +
                    setup.corner.name + ", modes " + mode_list + ", grid " + options.grid;
  cell.pad_timing = measured.arcs;
  cell.comment = "Measured by " + run + ", every arc measured, released or not";
  std::string measured_text = liberty::write_liberty(cell);
  files::write_whole_file(files.measured, measured_text);
  files::write_whole_file(liberty::contents_path_of(files.measured), liberty::write_contents(cell));
  std::cout << "== measured Liberty " << files.measured << ", " << measured.arcs.size() << " arcs ("
            << format_number(elapsed()) << " s)\n";

  // judge each arc type against the kit
  auto result = report::kit_median(liberty::parse_text(measured_text, files.measured), kit, setup.pad.cell);
  auto verdicts = report::arc_type_gate(result, options.limit);
  std::set<std::string> released_types;
  std::string left_out;
  for (const auto& verdict : verdicts) {
    std::cout << "  " << verdict.timing_type << ": kit median " << format_number(verdict.median_abs_pct)
              << " % over " << verdict.points << " points, limit " << format_number(options.limit) << " %, "
              << (verdict.pass ? "released" : "left out") << "\n";
    if (verdict.pass) {
      released_types.insert(verdict.timing_type);
      continue;
    }
    left_out += setup.pad.cell + " " + setup.corner.name + " " + verdict.timing_type + ": kit median " +
                format_number(verdict.median_abs_pct) + " % over " + std::to_string(verdict.points) +
                " points, past the " + format_number(options.limit) + " % limit; measured in " + files.measured +
                ", not released\n";
  }

  // write the released Liberty of the arc types that pass
  std::vector<liberty::TimingTables> released;
  for (const auto& arc : measured.arcs)
    if (released_types.count(arc.timing_type)) released.push_back(arc);
  std::string missing = measured.missing + left_out;
  if (!missing.empty()) files::write_whole_file(files.missing, missing);
  if (released.empty()) throw std::runtime_error("no arc type passed the kit-median gate; nothing is released");
  cell.pad_timing = released;
  cell.comment = "Written by " + run + ", the arc types that pass the kit-median gate";
  files::write_whole_file(files.released, liberty::write_liberty(cell));
  files::write_whole_file(liberty::contents_path_of(files.released), liberty::write_contents(cell));
  std::cout << "== Liberty " << files.released << ", " << released.size() << " arcs (" << format_number(elapsed())
            << " s)\n";
  if (!left_out.empty()) std::cout << "  left out:\n" << left_out;

  if (!files.model.empty()) write_model(cell, measured, released_types, files.model);

  // fail the run on an arc that missed its between points, which has no pending row
  if (!measured.missing.empty()) {
    std::cerr << "vetrace: arcs left out of the library are listed in " << files.missing << "\n";
    return 1;
  }
  return 0;
}

}  // namespace

// SDF of each library written, at the reference point of --transition and --load
int write_sdf_files(const Options& options, const RunFiles& files) {
  int status = 0;
  for (const auto& library : {files.measured, files.released}) {
    if (!fs::exists(library)) {
      std::cout << "characterise: no library " << library << ", so no SDF from it\n";
      status = 1;
      continue;
    }
    sdf::write_pad_sdf(library, options.pad, sdf::reference_transition(options), sdf::reference_load(options));
  }
  return status;
}

int command_characterise(const Options& options) {
  RunFiles files;
  files.released = library_path_of(options);
  files.measured = measured_library_path(options.pad, options.corner);
  files.missing = fs::path(files.released).replace_extension(".missing").string();
  files.model = "build/verilog/" + options.pad + ".v";
  int status = characterise_modes(options, {options.mode}, files);
  return write_sdf_files(options, files) == 0 ? status : 1;
}

// Every mode of the pad on the full grid, outside CI
int command_library(Options options) {
  if (!options.grid_given) options.grid = "full";
  std::vector<std::string> modes;
  for (const auto& mode : find_pad(options.pad).modes) modes.push_back(mode.name);
  RunFiles files;
  files.released = options.library.empty() ? "build/library/" + options.corner + "/" + options.pad + ".lib"
                                           : options.library;
  files.measured = "build/library/measured/" + options.corner + "/" + options.pad + ".lib";
  files.missing = fs::path(files.released).replace_extension(".missing").string();
  int status = characterise_modes(options, modes, files);
  return write_sdf_files(options, files) == 0 ? status : 1;
}

// One session over a fixed list against one fresh ngspice process per stimulus
}  // namespace vetrace::characterise
