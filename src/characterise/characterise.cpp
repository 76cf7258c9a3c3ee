// Characterisation runs
#include "characterise/characterise.h"
#include "files/files.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "characterise/deck.h"
#include "spice/session.h"

namespace vetrace::characterise {

namespace fs = std::filesystem;

namespace {

constexpr double nano = 1e-9;
constexpr double pico = 1e-12;

// Turn-off delay ends when PAD has moved this share of the VDDIO swing
constexpr double turn_off_moved_pct = 10;

// Window for one output edge, long enough to settle past the upper slew level
double edge_window(const Mode& mode, const Stimulus& stimulus, double ramp) {
  return 6.0 + 0.3 * stimulus.total_load + 2 * ramp + mode.extra_window_ns;
}

std::string static_sources(const Setup& setup) {
  std::ostringstream out;
  for (const auto& pin : setup.pad.enables) {
    out << "v" << pin.node << " " << pin.node << " 0 " << format_number(level_volts(setup.corner, pin.level)) << "\n";
  }
  for (const auto& pin : setup.mode.pins) {
    out << "v" << pin.node << " " << pin.node << " 0 " << format_number(level_volts(setup.corner, pin.level)) << "\n";
  }
  return out.str();
}

// Put the solver's option line under the title, where any deck accepts it
std::vector<std::string> with_solver(const Setup& setup, std::vector<std::string> lines) {
  if (!setup.solver.empty() && !lines.empty()) lines.insert(lines.begin() + 1, setup.solver);
  return lines;
}

}  // namespace

std::map<std::string, std::string> common_fields(const Setup& setup) {
  return {
      {"models", models_path()},
      {"section", setup.corner.section},
      {"netlist", setup.netlist_path},
      {"temperature", format_number(setup.corner.temperature)},
      {"vccd", format_number(setup.corner.vccd)},
      {"vcchib", format_number(setup.corner.vcchib)},
      {"vddio", format_number(setup.corner.vddio)},
      {"vdda", format_number(setup.corner.vdda)},
      {"vswitch", format_number(setup.corner.vswitch)},
      {"static_sources", static_sources(setup)},
      {"cell", setup.pad.cell},
  };
}

namespace {

struct DataTiming {
  double rise_ramp;
  double fall_ramp;
  double window;
  double edge_start;
  double pulse_width;
  double period;
  double stop;
  double max_step;
};

DataTiming data_timing(const Setup& setup, const Stimulus& stimulus) {
  DataTiming timing;
  timing.rise_ramp = ramp_time(stimulus.transition, setup.rise);
  timing.fall_ramp = ramp_time(stimulus.transition, setup.fall);
  timing.window = edge_window(setup.mode, stimulus, std::max(timing.rise_ramp, timing.fall_ramp));
  timing.edge_start = 1.0;

  // start the fall input edge one window after the rise starts
  timing.pulse_width = timing.window - timing.rise_ramp;
  timing.period = 4 * timing.window;
  timing.stop = timing.edge_start + 2 * timing.window;
  timing.max_step = std::clamp(timing.window / 200, 0.05, 0.5);
  return timing;
}

std::string pulse_vector(const Setup& setup, const DataTiming& timing) {
  std::ostringstream out;
  out << "[ 0 " << format_number(setup.corner.vcchib) << " " << format_number(timing.edge_start * nano) << " "
      << format_number(timing.rise_ramp * nano) << " " << format_number(timing.fall_ramp * nano) << " "
      << format_number(timing.pulse_width * nano) << " " << format_number(timing.period * nano) << " ]";
  return out.str();
}

DataResult measure_data(const Setup& setup, const Stimulus& stimulus, const DataTiming& timing,
                        const spice::Vectors& vectors) {
  Waveform out{vectors.at("time"), vectors.at("v(out)")};
  Waveform pad{vectors.at("time"), vectors.at("v(pad)")};
  Rails core{0, setup.corner.vcchib};
  Rails io{0, setup.corner.vddio};

  DataResult result;
  result.stimulus = stimulus;

  // end the rise window where the fall input edge starts, the fall window at the end of the run
  double fall_start = (timing.edge_start + timing.window) * nano;
  result.rise = measure_edge(out, core, Edge::rise, pad, io, Edge::rise, setup.rise, 0, fall_start);
  result.fall = measure_edge(out, core, Edge::fall, pad, io, Edge::fall, setup.fall, fall_start, timing.stop * nano);

  // scale to ns
  result.rise.delay /= nano;
  result.rise.transition /= nano;
  result.fall.delay /= nano;
  result.fall.transition /= nano;
  result.ok = true;
  return result;
}

// Times and ramps of one switch stimulus, in ns
constexpr double first_edge = 1.0;
constexpr double step_ns = 0.1;

void add(std::vector<Point>& points, double time, double value) { points.push_back({time, value}); }

}  // namespace

double lightest_load(double pad_capacitance) {
  return std::round((pad_capacitance + 0.01) * 1e5) / 1e5;
}

std::vector<Stimulus> stimulus_list(const Grid& grid, double pad_capacitance) {
  if (grid.transitions.size() < 2 || grid.total_loads.empty()) {
    throw std::runtime_error("a grid needs two transitions and one load above the lightest");
  }
  std::vector<double> loads{lightest_load(pad_capacitance)};
  for (double load : grid.total_loads) {
    if (load <= loads.back()) throw std::runtime_error("grid loads must rise above the PAD capacitance");
    loads.push_back(load);
  }

  std::vector<Stimulus> list;
  auto add = [&](StimulusKind kind, double transition, double load) {
    Stimulus stimulus;
    stimulus.index = static_cast<int>(list.size());
    stimulus.kind = kind;
    stimulus.transition = transition;
    stimulus.total_load = load;
    stimulus.external_load = load - pad_capacitance;
    list.push_back(stimulus);
  };

  // every grid point
  for (double transition : grid.transitions) {
    for (double load : loads) add(StimulusKind::grid, transition, load);
  }

  // a point between each pair of loads, and one between points in both axes in the last interval
  for (size_t j = 0; j + 1 < loads.size(); j++) {
    add(StimulusKind::between, grid.transitions.front(), 0.5 * (loads[j] + loads[j + 1]));
  }
  size_t last = grid.transitions.size() - 1;
  add(StimulusKind::between, 0.5 * (grid.transitions[last - 1] + grid.transitions[last]),
      0.5 * (loads[loads.size() - 2] + loads.back()));
  return list;
}

std::vector<Stimulus> disable_stimuli(const Grid& grid) {
  if (grid.transitions.size() < 2) throw std::runtime_error("a grid needs two transitions");
  std::vector<Stimulus> list;
  for (double transition : grid.transitions) {
    Stimulus stimulus;
    stimulus.index = static_cast<int>(list.size());
    stimulus.transition = transition;
    list.push_back(stimulus);
  }
  return list;
}

std::vector<Stimulus> arc_stimuli(ArcKind arc, const Grid& grid, double pad_capacitance) {
  if (arc == ArcKind::disable) return disable_stimuli(grid);
  return stimulus_list(grid, pad_capacitance);
}

SwitchTiming enable_timing(const Setup& setup, const Stimulus& stimulus) {
  double core = setup.corner.vcchib;
  double ramp = ramp_time(stimulus.transition, setup.fall);
  double window = edge_window(setup.mode, stimulus, ramp);
  SwitchTiming timing;

  // open the hold, then let OE_N fall once for both pads
  // The switch opens as its control passes 0.4 V, 0.44 ns before OE_N starts to fall.
  add(timing.hold, 0, 1);
  add(timing.hold, first_edge - 0.5, 1);
  add(timing.hold, first_edge - 0.5 + step_ns, 0);
  add(timing.oe_n, 0, core);
  add(timing.oe_n, first_edge, core);
  add(timing.oe_n, first_edge + ramp, 0);
  timing.rise_start = first_edge - 0.2;
  timing.rise_stop = first_edge + window;
  timing.fall_start = timing.rise_start;
  timing.fall_stop = timing.rise_stop;
  timing.stop = timing.rise_stop;
  timing.max_step = std::clamp(window / 200, 0.05, 0.5);
  return timing;
}

SwitchTiming disable_timing(const Setup& setup, const Stimulus& stimulus) {
  double core = setup.corner.vcchib;
  double ramp = ramp_time(stimulus.transition, setup.rise);

  // the pull moves the PAD capacitance alone, so a few ns past the turn-off suffice
  double window = 6.0 + 2 * ramp;
  SwitchTiming timing;

  // let OE_N rise once, both pads driven from the operating point
  add(timing.oe_n, 0, 0);
  add(timing.oe_n, first_edge, 0);
  add(timing.oe_n, first_edge + ramp, core);
  timing.fall_start = first_edge - 0.2;
  timing.fall_stop = first_edge + window;
  timing.rise_start = timing.fall_start;
  timing.rise_stop = timing.fall_stop;
  timing.stop = timing.fall_stop;
  timing.max_step = 0.01;
  return timing;
}

std::string pwl_points(const std::vector<Point>& points) {
  if (points.empty()) throw std::runtime_error("a PWL source needs one point");
  std::ostringstream out;
  for (size_t k = 0; k < points.size(); k++) {
    if (k && points[k].time <= points[k - 1].time) throw std::runtime_error("PWL times must rise");
    out << (k ? " " : "") << format_number(points[k].time * nano) << " " << format_number(points[k].value);
  }
  return out.str();
}

std::vector<std::string> data_deck(const Setup& setup, const Stimulus& first) {
  DataTiming timing = data_timing(setup, first);
  auto fields = common_fields(setup);
  fields["edge_start"] = format_number(timing.edge_start) + "n";
  fields["rise_ramp"] = format_number(timing.rise_ramp) + "n";
  fields["fall_ramp"] = format_number(timing.fall_ramp) + "n";
  fields["pulse_width"] = format_number(timing.pulse_width) + "n";
  fields["period"] = format_number(timing.period) + "n";
  fields["external_load"] = format_number(first.external_load) + "p";
  std::string name = pad::arc_spec(setup.mode, ArcKind::data).deck;
  return with_solver(setup, split_lines(fill_template(files::read_text(setup.project_root + "/" + name), fields, name)));
}

std::vector<std::string> arc_deck(const Setup& setup, ArcKind arc, const Stimulus& first) {
  if (arc == ArcKind::data) return data_deck(setup, first);
  auto fields = common_fields(setup);
  std::string name = pad::arc_spec(setup.mode, arc).deck;
  SwitchTiming timing = arc == ArcKind::enable ? enable_timing(setup, first) : disable_timing(setup, first);
  fields["oe_n_pwl"] = pwl_points(timing.oe_n);
  if (arc == ArcKind::enable) {
    fields["hold_pwl"] = pwl_points(timing.hold);
    fields["external_load"] = format_number(first.external_load) + "p";
  } else {
    if (!(setup.pull_up_ohm > 0) || !(setup.pull_down_ohm > 0)) {
      throw std::runtime_error("the disable deck needs the kit header's pulls, it gives " +
                               format_number(setup.pull_up_ohm) + " and " + format_number(setup.pull_down_ohm) +
                               " ohm");
    }
    fields["pull_up_resistance"] = format_number(setup.pull_up_ohm);
    fields["pull_down_resistance"] = format_number(setup.pull_down_ohm);
  }
  std::string text = files::read_text(setup.project_root + "/" + name);
  return with_solver(setup, split_lines(fill_template(text, fields, name)));
}

std::vector<std::string> pins_deck(const Setup& setup) {
  auto fields = common_fields(setup);
  Rails io{0, setup.corner.vddio};
  fields["pad_low"] = format_number(io.at_pct(setup.rise.slew_lower_pct));
  fields["pad_high"] = format_number(io.at_pct(setup.rise.slew_upper_pct));
  fields["ramp_start"] = "2n";
  fields["ramp_stop"] = "12n";
  fields["source_resistance"] = "1m";
  std::string path = setup.project_root + "/decks/pin_cap.sp";
  return with_solver(setup, split_lines(fill_template(files::read_text(path), fields, "decks/pin_cap.sp")));
}

CapacitanceResult run_pins(const Setup& setup, const std::string& folder) {
  fs::create_directories(folder);
  spice::Session session(folder + "/session.log", false);
  session.load(pins_deck(setup));
  Rails core{0, setup.corner.vcchib};
  Rails io{0, setup.corner.vddio};
  CapacitanceResult result;

  // charge over swing from the PAD ramp, with 4 ns to settle after it
  std::cerr << "pins: PAD ramp with the driver off\n";
  double low = io.at_pct(setup.rise.slew_lower_pct);
  double high = io.at_pct(setup.rise.slew_upper_pct);
  auto tran = session.run("tran 10p 16n 0 20p", {"time", "i(vpad)"});
  Waveform current{tran.at("time"), tran.at("i(vpad)")};
  double delivered = -charge(current, 2 * nano, 16 * nano);
  result.charge_over_swing = delivered / (high - low) / pico;

  // AC at seven bias points across the same swing
  std::cerr << "pins: PAD AC at seven bias points\n";
  const double frequency = 1e6;
  for (int k = 0; k < 7; k++) {
    double bias = low + (high - low) * k / 6.0;
    session.command("alter vpad dc = " + format_number(bias));
    auto ac = session.run("ac lin 1 " + format_number(frequency) + " " + format_number(frequency), {"i(vpad)"});
    double imaginary = ac.imaginary.at("i(vpad)").at(0);
    double capacitance = std::fabs(imaginary) / (2 * M_PI * frequency) / pico;
    result.ac_bias.push_back(bias);
    result.ac_values.push_back(capacitance);
  }

  // trapezoid mean over the swing
  double sum = 0;
  for (size_t k = 1; k < result.ac_values.size(); k++) sum += 0.5 * (result.ac_values[k - 1] + result.ac_values[k]);
  result.ac_average = sum / (result.ac_values.size() - 1);

  // release PAD through the kit's pull to each rail, OE_N high and OUT low then high
  if (!(setup.pull_up_ohm > 0) || setup.pull_up_ohm != setup.pull_down_ohm) {
    throw std::runtime_error("PAD release needs one pull resistance, the kit header gives " +
                             format_number(setup.pull_up_ohm) + " and " + format_number(setup.pull_down_ohm) +
                             " ohm");
  }
  std::cerr << "pins: PAD release through " << format_number(setup.pull_up_ohm) << " ohm\n";
  auto releases = release_events();
  session.command("alter rpad = " + format_number(setup.pull_up_ohm));
  session.command("alter @vpad[pwl] = " + event_vector(releases, io.low, io.high, pull_step_ns));
  session.command("alter @vout[pwl] = " + step_vector(release_out_high_at, core.low, core.high));
  auto released = session.run("tran 10p " + format_number(events_stop(releases)) + "n 0 20p", {"time", "v(pad)"});
  Waveform pad{released.at("time"), released.at("v(pad)")};
  for (const auto& event : releases) {
    result.releases.push_back(measure_release(pad, io, event, setup.pull_up_ohm, result.charge_over_swing));
  }

  // ramp OUT with the driver on and the PAD source cut off
  std::cerr << "pins: OUT ramps\n";
  auto out_ramps = out_ramp_events();
  double core_low = core.at_pct(setup.rise.slew_lower_pct);
  double core_high = core.at_pct(setup.rise.slew_upper_pct);
  session.command("alter rpad = 1e9");
  session.command("alter @voe_n[pwl] = [ 0 0 1n 0 ]");
  session.command("alter @vout[pwl] = " + event_vector(out_ramps, core_low, core_high, pin_ramp_ns));
  auto out_run = session.run("tran 10p " + format_number(events_stop(out_ramps)) + "n 0 100p", {"time", "i(vout)"});
  Waveform out_current{out_run.at("time"), out_run.at("i(vout)")};
  for (const auto& event : out_ramps) {
    result.ramps.push_back(measure_ramp(out_current, core, setup.rise.slew_lower_pct, setup.rise.slew_upper_pct,
                                        event));
  }

  // ramp OE_N with OUT low, then high
  std::cerr << "pins: OE_N ramps\n";
  auto oe_n_ramps = oe_n_ramp_events();
  session.command("alter @vout[pwl] = " + step_vector(oe_n_out_high_at, core.low, core.high));
  session.command("alter @voe_n[pwl] = " + event_vector(oe_n_ramps, core_low, core_high, pin_ramp_ns));
  auto oe_n_run = session.run("tran 10p " + format_number(events_stop(oe_n_ramps)) + "n 0 100p",
                              {"time", "i(voe_n)"});
  Waveform oe_n_current{oe_n_run.at("time"), oe_n_run.at("i(voe_n)")};
  for (const auto& event : oe_n_ramps) {
    result.ramps.push_back(measure_ramp(oe_n_current, core, setup.rise.slew_lower_pct, setup.rise.slew_upper_pct,
                                        event));
  }

  result.out_capacitance = mean_capacitance(result.ramps, "OUT");
  result.oe_n_capacitance = mean_capacitance(result.ramps, "OE_N");
  return result;
}

DataResult run_stimulus(spice::Session& session, const Setup& setup, ArcKind arc, const Stimulus& stimulus) {
  if (arc == ArcKind::data) {
    DataTiming timing = data_timing(setup, stimulus);
    session.command("alter @vout[pulse] = " + pulse_vector(setup, timing));
    session.command("alter cload = " + format_number(stimulus.external_load * pico));
    std::ostringstream tran;
    tran << "tran 10p " << format_number(timing.stop) << "n 0 " << format_number(timing.max_step) << "n";
    auto vectors = session.run(tran.str(), {"time", "v(out)", "v(pad)"});
    return measure_data(setup, stimulus, timing, vectors);
  }

  // set the sources of this stimulus
  SwitchTiming timing = arc == ArcKind::enable ? enable_timing(setup, stimulus) : disable_timing(setup, stimulus);
  session.command("alter @voe_n[pwl] = [ " + pwl_points(timing.oe_n) + " ]");
  if (arc == ArcKind::enable) {
    session.command("alter @vhold[pwl] = [ " + pwl_points(timing.hold) + " ]");
    session.command("alter cload_high = " + format_number(stimulus.external_load * pico));
    session.command("alter cload_low = " + format_number(stimulus.external_load * pico));
  }
  std::ostringstream tran;
  tran << "tran 10p " << format_number(timing.stop) << "n 0 " << format_number(timing.max_step) << "n";
  auto vectors = session.run(tran.str(), {"time", "v(oe_n)", "v(pad_high)", "v(pad_low)"});
  Waveform pad_high{vectors.at("time"), vectors.at("v(pad_high)")};
  Waveform pad_low{vectors.at("time"), vectors.at("v(pad_low)")};

  Waveform oe_n{vectors.at("time"), vectors.at("v(oe_n)")};
  Rails core{0, setup.corner.vcchib};
  Rails io{0, setup.corner.vddio};
  DataResult result;
  result.stimulus = stimulus;

  if (arc == ArcKind::enable) {
    // OE_N falls, pad_high rises from VSSIO and pad_low falls from VDDIO
    EdgeThresholds rise = setup.rise, fall = setup.fall;
    rise.input_pct = setup.fall.input_pct;
    result.rise = measure_edge(oe_n, core, Edge::fall, pad_high, io, Edge::rise, rise, timing.rise_start * nano,
                               timing.rise_stop * nano);
    result.fall = measure_edge(oe_n, core, Edge::fall, pad_low, io, Edge::fall, fall, timing.fall_start * nano,
                               timing.fall_stop * nano);
  } else {
    // OE_N rises, each PAD leaves its driven level toward its pull: 1 to Z on pad_high, 0 to Z on pad_low
    EdgeThresholds rise = setup.rise, fall = setup.fall;
    fall.input_pct = setup.rise.input_pct;
    result.fall = measure_turn_off(oe_n, core, Edge::rise, pad_high, io, Edge::fall, fall, turn_off_moved_pct,
                                   timing.fall_start * nano, timing.fall_stop * nano);
    result.rise = measure_turn_off(oe_n, core, Edge::rise, pad_low, io, Edge::rise, rise, turn_off_moved_pct,
                                   timing.rise_start * nano, timing.rise_stop * nano);
  }

  // scale to ns
  result.rise.delay /= nano;
  result.rise.transition /= nano;
  result.fall.delay /= nano;
  result.fall.transition /= nano;
  result.ok = true;
  return result;
}

std::string results_file(ArcKind arc) { return "results_" + arc_name(arc) + ".tsv"; }

void run_worker(const Setup& setup, int worker, int workers) {
  std::string folder = setup.run_root + "/w" + std::to_string(worker);
  fs::create_directories(folder);

  // take every stimulus whose place in the joined list modulo the worker count is this worker
  struct Job {
    ArcKind arc;
    Stimulus stimulus;
  };
  std::vector<Job> mine;
  int place = 0;
  for (ArcKind arc : setup.arcs) {
    for (const auto& stimulus : arc_stimuli(arc, setup.grid, setup.pad_capacitance)) {
      bool in_slice = stimulus.index >= setup.first_stimulus &&
                      (setup.stimulus_count < 0 || stimulus.index < setup.first_stimulus + setup.stimulus_count);
      if (in_slice && place % workers == worker) mine.push_back({arc, stimulus});
      if (in_slice) place++;
    }
  }

  // open every result file, so an arc with no stimulus here still has one
  std::map<ArcKind, std::ofstream> results;
  for (ArcKind arc : setup.arcs) {
    results[arc].open(folder + "/" + results_file(arc));
    if (!results[arc]) throw std::runtime_error("cannot write " + folder + "/" + results_file(arc));
  }
  if (mine.empty()) return;

  // load each arc's deck in turn, removing the last circuit first
  spice::Session session(folder + "/session.log", false);
  bool loaded = false;
  ArcKind current = ArcKind::data;
  for (const auto& job : mine) {
    if (!loaded || job.arc != current) {
      if (loaded) session.command("remcirc");
      session.load(arc_deck(setup, job.arc, job.stimulus));
      loaded = true;
      current = job.arc;
    }
    const Stimulus& stimulus = job.stimulus;
    DataResult result;
    result.stimulus = stimulus;
    std::cerr << "worker " << worker << ": " << arc_name(job.arc) << " stimulus " << stimulus.index << ", "
              << stimulus.transition << " ns, " << stimulus.total_load << " pF\n";
    try {
      result = run_stimulus(session, setup, job.arc, stimulus);
    } catch (const std::exception& error) {
      result.ok = false;
      result.message = error.what();
      std::cerr << "worker " << worker << ": " << arc_name(job.arc) << " stimulus " << stimulus.index
                << " failed: " << error.what() << "\n";
    }
    results[job.arc] << result_line(result) << std::flush;
  }
}

std::string result_line(const DataResult& result) {
  // keep a message on one field
  std::string message = result.message;
  for (char& c : message) {
    if (c == '\t' || c == '\n' || c == '\r') c = ' ';
  }

  std::ostringstream out;
  out.precision(9);
  out << result.stimulus.index << "\t" << (result.stimulus.kind == StimulusKind::grid ? "grid" : "between") << "\t"
      << result.stimulus.transition << "\t" << result.stimulus.total_load << "\t" << result.stimulus.external_load
      << "\t" << (result.ok ? "ok" : "failed") << "\t" << result.rise.delay << "\t" << result.rise.transition << "\t"
      << result.fall.delay << "\t" << result.fall.transition << "\t" << message << "\n";
  return out.str();
}

namespace {

// Whole field as a number, nothing left over
double strict_number(const std::string& field) {
  size_t used = 0;
  double value = std::stod(field, &used);
  if (used != field.size()) throw std::runtime_error("number");
  return value;
}

}  // namespace

DataResult parse_result_line(const std::string& line) {
  std::vector<std::string> fields;
  std::stringstream stream(line);
  std::string field;
  while (std::getline(stream, field, '\t')) fields.push_back(field);
  if (fields.size() < 10 || fields.size() > 11) throw std::runtime_error("garbled result line: " + line);

  DataResult result;
  try {
    double index = strict_number(fields[0]);
    if (index != static_cast<int>(index)) throw std::runtime_error("index");
    result.stimulus.index = static_cast<int>(index);
    if (fields[1] != "grid" && fields[1] != "between") throw std::runtime_error("kind");
    result.stimulus.kind = fields[1] == "grid" ? StimulusKind::grid : StimulusKind::between;
    result.stimulus.transition = strict_number(fields[2]);
    result.stimulus.total_load = strict_number(fields[3]);
    result.stimulus.external_load = strict_number(fields[4]);
    if (fields[5] != "ok" && fields[5] != "failed") throw std::runtime_error("status");
    result.ok = fields[5] == "ok";
    result.rise.delay = strict_number(fields[6]);
    result.rise.transition = strict_number(fields[7]);
    result.fall.delay = strict_number(fields[8]);
    result.fall.transition = strict_number(fields[9]);
    if (fields.size() > 10) result.message = fields[10];
    bool finite = std::isfinite(result.rise.delay) && std::isfinite(result.rise.transition) &&
                  std::isfinite(result.fall.delay) && std::isfinite(result.fall.transition);
    if (result.ok && !finite) throw std::runtime_error("value");
  } catch (const std::exception&) {
    throw std::runtime_error("garbled result line: " + line);
  }
  return result;
}

std::vector<DataResult> merge_results(const Setup& setup, int workers, ArcKind arc) {
  // place of this arc's first stimulus in the joined list
  int offset = 0;
  bool found = false;
  for (ArcKind other : setup.arcs) {
    if (other == arc) {
      found = true;
      break;
    }
    offset += static_cast<int>(arc_stimuli(other, setup.grid, setup.pad_capacitance).size());
  }
  if (!found) throw std::runtime_error("the " + arc_name(arc) + " arc is not in this run");
  auto list = arc_stimuli(arc, setup.grid, setup.pad_capacitance);
  std::vector<DataResult> merged(list.size());
  std::vector<bool> seen(list.size(), false);

  // read every worker's file
  for (int worker = 0; worker < workers; worker++) {
    std::string path = setup.run_root + "/w" + std::to_string(worker) + "/" + results_file(arc);
    std::ifstream in(path);
    if (!in) throw std::runtime_error("missing worker results " + path);
    std::string line;
    while (std::getline(in, line)) {
      if (line.empty()) continue;
      DataResult result = parse_result_line(line);
      int index = result.stimulus.index;
      if (index < 0 || index >= static_cast<int>(list.size()) || (offset + index) % workers != worker) {
        throw std::runtime_error("result for stimulus " + std::to_string(index) + " in the wrong worker file " + path);
      }
      if (seen[index]) throw std::runtime_error("stimulus " + std::to_string(index) + " reported twice");
      const Stimulus& expected = list[index];
      if (result.stimulus.kind != expected.kind ||
          std::fabs(result.stimulus.transition - expected.transition) > 1e-9 * (1 + expected.transition) ||
          std::fabs(result.stimulus.total_load - expected.total_load) > 1e-9 * (1 + expected.total_load)) {
        throw std::runtime_error("result for stimulus " + std::to_string(index) + " in " + path +
                                 " is not the point of this grid");
      }
      seen[index] = true;
      merged[index] = result;
    }
  }

  // mark stimuli that no worker reported
  for (size_t index = 0; index < list.size(); index++) {
    if (!seen[index]) {
      merged[index].stimulus = list[index];
      merged[index].ok = false;
      merged[index].message = "no result from its worker";
    }
  }
  return merged;
}

}  // namespace vetrace::characterise
