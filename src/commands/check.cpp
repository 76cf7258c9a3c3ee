// Direct and check-disable commands
#include "commands/check.h"
#include "characterise/arcs.h"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "commands/characterise.h"
#include "characterise/deck.h"
#include "check/direct.h"
#include "check/disable_study.h"
#include "check/hand_disable.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "files/files.h"
#include "report/kit_median.h"
#include "commands/sdf.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace vetrace::check {

using characterise::format_number;

namespace {

// Setup, written library and PAD capacitance for a run against a written Liberty
struct WrittenRun {
  characterise::Setup setup;
  liberty::Group library;
  std::string library_path;
};

WrittenRun written_run(const characterise::Options& options, const std::string& default_library) {
  WrittenRun run;
  run.setup = characterise::make_setup(options);
  run.library_path = options.library.empty() ? default_library : options.library;
  if (!fs::exists(run.library_path)) throw std::runtime_error("no written library " + run.library_path);
  run.library = liberty::parse_file(run.library_path);
  run.setup.pad_capacitance = written_pad_capacitance(run.library, run.setup.pad.cell);
  return run;
}

const char* table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// The four figures of a result in the order of table_names
std::vector<double> result_figures(const characterise::DataResult& result) {
  return {result.rise.delay, result.rise.transition, result.fall.delay, result.fall.transition};
}

// Compare the wanted tables of one arc with one direct result
std::vector<Comparison> compare_tables(const WrittenRun& run, const liberty::Group& timing,
                                              const std::string& wanted, const characterise::DataResult& result) {
  std::vector<Comparison> comparisons;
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
    comparisons.push_back(compare_point(table_names[k], result.stimulus.transition,
                                               result.stimulus.total_load, written, figures[k]));
  }
  if (comparisons.empty()) throw std::runtime_error("no table named " + wanted);
  return comparisons;
}

std::string comparison_line(const Comparison& comparison, const std::string& label) {
  std::ostringstream line;
  line << comparison.table << " at " << format_number(comparison.transition) << " ns";
  if (comparison.total_load > 0) line << ", " << format_number(comparison.total_load) << " pF";
  if (!label.empty()) line << " (" << label << ")";
  line << ": written " << format_number(comparison.written) << " ns, direct " << format_number(comparison.direct)
       << " ns, " << format_number(comparison.error_pct) << " %"
       << (comparison.pass ? ", within 5 % or 2 ps" : ", FAILED: wrong value, past 5 % and 2 ps");
  return line.str();
}

}  // namespace

// Re-simulate one table of the written Liberty at one point
int command_direct(const characterise::Options& options) {
  auto arc = characterise::parse_arc(options.arc);
  auto run = written_run(options, characterise::library_path_of(options));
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
  auto header = characterise::arc_header(run.setup.mode, arc);
  const liberty::Group& timing =
      find_pad_arc(run.library, run.setup.pad.cell, header.related_pin, header.timing_type, header.when);

  // run the point in its own session
  std::string folder = "build/runs/direct/" + characterise::arc_name(arc);
  fs::create_directories(folder);
  std::cout << "direct: " << characterise::arc_title(run.setup.pad.cell, run.setup.mode, arc) << " from " << run.library_path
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
int command_check_disable(const characterise::Options& options) {
  auto run = written_run(options, characterise::measured_library_path(options.pad, options.corner));
  auto header = characterise::arc_header(run.setup.mode, characterise::ArcKind::disable);
  const liberty::Group& timing =
      find_pad_arc(run.library, run.setup.pad.cell, header.related_pin, header.timing_type, header.when);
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

  // compare the transitions with the PAD's RC through each edge's pull, a factor of 1.5 either way
  const double hand_limit = 1.5;
  auto kit_header = liberty::read_thresholds(
      liberty::parse_file(characterise::kit_liberty_path(run.setup.pad.cell, run.setup.corner.name)));
  for (bool falling : {false, true}) {
    double hand = disable_hand_transition_ns(kit_header, run.setup.pad_capacitance, falling);
    double measured = falling ? at_grid.fall.transition : at_grid.rise.transition;
    auto verdict = compare_with_hand(falling ? "fall_transition (1 to Z)" : "rise_transition (0 to Z)", measured,
                                     hand, hand_limit);
    std::cout << "check-disable: " << verdict.message << "\n";
    tsv << "hand RC\t" << (falling ? "fall_transition" : "rise_transition") << "\t" << at_grid.stimulus.transition
        << "\t" << hand << "\t" << measured << "\t" << (verdict.ratio - 1) * 100 << "\t"
        << (verdict.pass ? "pass" : "FAIL") << "\n";
    pass = pass && verdict.pass;
  }
  files::write_whole_file(folder + "/disable.tsv", tsv.str());

  // compare the slots with the hand-written deck at 0.01 ns
  std::cout << "check-disable: hand-written deck " << hand_deck << "\n" << std::flush;
  bool hand_pass = false;
  try {
    hand_pass = run_hand_disable(run.setup.project_root, run.library_path, run.setup.pad.cell, folder + "/hand",
                                 sdf::sdf_path_of(run.library_path)) == 0;
  } catch (const HandError& error) {
    std::cout << "check-disable: hand-written deck could not run: " << error.what() << "\n";
  }
  pass = pass && hand_pass;
  std::cout << "check-disable: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
}
// Turn-off delay at every share of the PAD swing, at the measured PAD capacitance and at the kit's
int command_disable_study(const characterise::Options& options) {
  auto run = written_run(options, characterise::measured_library_path(options.pad, options.corner));
  double transition = options.transition > 0 ? options.transition : 0.01;

  // add the difference of the PAD capacitances for the second run
  auto kit = liberty::parse_file(characterise::kit_liberty_path(run.setup.pad.cell, run.setup.corner.name));
  auto pad = report::pad_capacitances(run.library, kit, run.setup.pad.cell);
  double added = std::round((pad.kit - pad.written) * 1e4) / 1e4;
  if (!(added > 0)) throw std::runtime_error("the kit's PAD capacitance is not above the measured one");
  std::cout << "disable-study: " << run.library_path << ", PAD " << format_number(pad.written) << " pF, kit "
            << format_number(pad.kit) << " pF, runs with 0 and " << format_number(added) << " pF added\n"
            << std::flush;
  return run_disable_study(run.setup, transition, {0, added}, "build/study/disable", std::cout);
}

}  // namespace vetrace::check
