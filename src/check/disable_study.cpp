// Disable threshold study
#include "check/disable_study.h"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>

#include "characterise/deck.h"
#include "characterise/measure.h"
#include "pad/pad.h"
#include "files/files.h"
#include "report/kit_median.h"
#include "spice/session.h"

namespace vetrace::check {

namespace fs = std::filesystem;
using characterise::format_number;
using files::trimmed;

namespace {

constexpr double nano = 1e-9;

// Share of the swing for the hand RC figure
constexpr double hand_moved_pct = 1;

std::string fixed(double value, int digits) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

std::string pf_label(double added_pf) { return "+" + format_number(added_pf) + " pF"; }

// Three significant digits, since the kit's changes span from 1e-5 to a few percent
std::string percent(double value) {
  std::ostringstream text;
  text << std::setprecision(3) << value;
  return text.str();
}

// Reads one table of the arc, naming the arc in an error
liberty::Table arc_table(const liberty::Group& timing, const liberty::Group& library, const std::string& name) {
  std::vector<const liberty::Group*> groups = timing.children_of(name);
  if (groups.size() != 1) {
    throw StudyError(timing.where() + "kit disable arc has " + std::to_string(groups.size()) + " " + name +
                     " tables, expected one");
  }
  try {
    return liberty::table_from_group(*groups.front(), library);
  } catch (const liberty::ParseError& error) {
    throw StudyError(error.what());
  }
}

double kit_pad_capacitance(const liberty::Group& library, const std::string& cell) {
  try {
    return report::pad_capacitance(library, cell, "kit");
  } catch (const std::runtime_error& error) {
    throw StudyError(error.what());
  }
}

// Measures every share of one edge on a finished transient
std::vector<ShareDelay> measure_shares(const characterise::Waveform& oe_n, const characterise::Waveform& pad,
                                       const characterise::Setup& setup, characterise::Edge pad_edge, double start,
                                       double stop) {
  using namespace characterise;
  Rails core{0, setup.corner.vcchib};
  Rails io{0, setup.corner.vddio};

  // OE_N rises on both edges, so both take the rising input threshold, as characterise does
  EdgeThresholds thresholds = pad_edge == Edge::rise ? setup.rise : setup.fall;
  thresholds.input_pct = setup.rise.input_pct;

  std::vector<ShareDelay> curve;
  for (double share : study_shares()) {
    ShareDelay point;
    point.moved_pct = share;
    try {
      EdgeResult result = measure_turn_off(oe_n, core, Edge::rise, pad, io, pad_edge, thresholds, share, start, stop);
      point.delay_ns = result.delay / nano;
      point.ok = std::isfinite(point.delay_ns);
      if (!point.ok) point.message = "delay is not a number";
    } catch (const std::exception& error) {
      point.message = error.what();
    }
    curve.push_back(point);
  }
  return curve;
}

// Runs the deck with added_pf on each PAD and measures both edges
AddedRun run_added(spice::Session& session, bool& loaded, const characterise::Setup& setup,
                   const characterise::Stimulus& stimulus, double added_pf, const std::string& folder) {
  using namespace characterise;
  AddedRun run;
  run.added_pf = added_pf;
  try {
    // render the deck as characterise does and keep a copy of it
    std::vector<std::string> deck = add_pad_capacitors(arc_deck(setup, ArcKind::disable, stimulus), added_pf);
    std::string deck_path = folder + "/disable_added_" + format_number(added_pf) + "pF.sp";
    std::ofstream copy(deck_path);
    for (const auto& line : deck) copy << line << "\n";
    copy.close();
    if (!copy) throw StudyError("cannot write " + deck_path);

    // replace the last circuit
    if (loaded) session.command("remcirc");
    loaded = false;
    auto load_start = std::chrono::steady_clock::now();
    session.load(deck);
    run.load_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - load_start).count();
    loaded = true;

    // set OE_N and run the transient as run_stimulus does
    SwitchTiming timing = disable_timing(setup, stimulus);
    session.command("alter @voe_n[pwl] = [ " + pwl_points(timing.oe_n) + " ]");
    std::ostringstream tran;
    tran << "tran 10p " << format_number(timing.stop) << "n 0 " << format_number(timing.max_step) << "n";
    auto start = std::chrono::steady_clock::now();
    auto vectors = session.run(tran.str(), {"time", "v(oe_n)", "v(pad_high)", "v(pad_low)"});
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // measure 0 to Z on pad_low and 1 to Z on pad_high
    Waveform oe_n{vectors.at("time"), vectors.at("v(oe_n)")};
    Waveform pad_low{vectors.at("time"), vectors.at("v(pad_low)")};
    Waveform pad_high{vectors.at("time"), vectors.at("v(pad_high)")};
    run.rise = measure_shares(oe_n, pad_low, setup, Edge::rise, timing.rise_start * nano, timing.rise_stop * nano);
    run.fall = measure_shares(oe_n, pad_high, setup, Edge::fall, timing.fall_start * nano, timing.fall_stop * nano);
    run.ok = true;
  } catch (const std::exception& error) {
    run.ok = false;
    run.message = error.what();
  }
  return run;
}

// Text of one delay cell, with the note number of a failure
std::string delay_cell(const AddedRun& run, const std::vector<ShareDelay>& curve, size_t row,
                       std::vector<std::string>& notes) {
  auto note = [&](const std::string& message) {
    auto found = std::find(notes.begin(), notes.end(), message);
    size_t number = found - notes.begin() + 1;
    if (found == notes.end()) notes.push_back(message);
    return "failed [" + std::to_string(number) + "]";
  };
  if (!run.ok) return note("run: " + run.message);
  if (row >= curve.size()) return note("no measurement at this share");
  if (!curve[row].ok) return note(curve[row].message);
  return fixed(curve[row].delay_ns, 3);
}

// Text of the share at which a kit delay falls on one curve
std::string share_cell(const AddedRun& run, const std::vector<ShareDelay>& curve, double kit_ns) {
  if (!run.ok) return "run failed";
  std::vector<double> shares, delays;
  measured_curve(curve, shares, delays);
  try {
    KitShare kit = share_at_delay(shares, delays, kit_ns);
    if (kit.status == ShareStatus::past_last) {
      return "not reached in the window (past " + format_number(shares.back()) + " %)";
    }
    if (kit.status == ShareStatus::before_first) {
      return "before the first share (" + format_number(shares.front()) + " %)";
    }
    return "P = " + fixed(kit.moved_pct, 1) + " %";
  } catch (const StudyError& error) {
    return std::string("cannot tell: ") + error.what();
  }
}

}  // namespace

const std::vector<double>& study_shares() {
  static const std::vector<double> shares = {1, 10, 20, 30, 40, 50, 60, 70, 80, 90};
  return shares;
}

KitShare share_at_delay(const std::vector<double>& shares, const std::vector<double>& delays, double delay_ns) {
  // refuse a curve that cannot be read
  if (shares.empty()) throw StudyError("the P-to-delay curve is empty");
  if (shares.size() != delays.size()) {
    throw StudyError("the P-to-delay curve has " + std::to_string(shares.size()) + " shares and " +
                     std::to_string(delays.size()) + " delays");
  }
  if (!std::isfinite(delay_ns)) throw StudyError("the kit delay is not a number");
  for (size_t k = 0; k < shares.size(); k++) {
    if (!std::isfinite(shares[k]) || !std::isfinite(delays[k])) {
      throw StudyError("point " + std::to_string(k + 1) + " of the P-to-delay curve is not a number");
    }
    if (k > 0 && !(shares[k] > shares[k - 1])) throw StudyError("the shares of the P-to-delay curve do not rise");
    if (k > 0 && !(delays[k] > delays[k - 1])) throw StudyError("the delays of the P-to-delay curve do not rise");
  }

  // stay inside the measured points
  KitShare result;
  if (delay_ns < delays.front()) {
    result.status = ShareStatus::before_first;
    return result;
  }
  if (delay_ns > delays.back()) {
    result.status = ShareStatus::past_last;
    return result;
  }

  // interpolate inside the bracketing pair
  for (size_t k = 0; k < delays.size(); k++) {
    if (delay_ns == delays[k]) {
      result.moved_pct = shares[k];
      return result;
    }
    if (delay_ns < delays[k]) {
      double fraction = (delay_ns - delays[k - 1]) / (delays[k] - delays[k - 1]);
      result.moved_pct = shares[k - 1] + fraction * (shares[k] - shares[k - 1]);
      return result;
    }
  }
  throw StudyError("the kit delay lies on no interval of the curve");
}

void measured_curve(const std::vector<ShareDelay>& curve, std::vector<double>& shares, std::vector<double>& delays) {
  shares.clear();
  delays.clear();
  for (const auto& point : curve) {
    if (!point.ok) break;
    shares.push_back(point.moved_pct);
    delays.push_back(point.delay_ns);
  }
}

double pull_share_time_ns(double resistance_ohm, double capacitance_pf, double moved_pct) {
  if (!(resistance_ohm > 0) || !(capacitance_pf > 0)) {
    throw StudyError("the pull time needs a positive resistance and capacitance");
  }
  if (!(moved_pct > 0 && moved_pct < 100)) throw StudyError("the moved share must lie between 0 and 100 percent");

  // ohm times pF is ps
  return resistance_ohm * capacitance_pf * 1e-3 * std::log(1 / (1 - moved_pct / 100));
}

KitFlatness kit_flatness(const liberty::Table& table, const std::string& name, double transition_ns) {
  if (table.is_scalar() || table.is_one_dimensional() || table.index_2.size() < 2) {
    throw StudyError("kit " + name + " is not a table in index_2 with two points or more");
  }

  // take the row on the index_1 grid
  auto row = std::find_if(table.index_1.begin(), table.index_1.end(),
                          [&](double x) { return std::fabs(x - transition_ns) <= 1e-9; });
  if (row == table.index_1.end()) {
    throw StudyError("kit " + name + " has no index_1 point at " + format_number(transition_ns) + " ns");
  }

  KitFlatness flatness;
  flatness.table = name;
  flatness.index_2 = table.index_2;
  flatness.values = table.values.at(row - table.index_1.begin());
  flatness.lightest_ns = flatness.values.front();
  if (!(flatness.lightest_ns > 0)) throw StudyError("kit " + name + " is not positive at its lightest index_2");

  // keep the signed change of largest size before the heaviest point
  auto change = [&](double value) { return (value - flatness.lightest_ns) / flatness.lightest_ns * 100; };
  for (size_t k = 1; k + 1 < flatness.values.size(); k++) {
    double pct = change(flatness.values[k]);
    if (std::fabs(pct) > std::fabs(flatness.largest_below_heaviest_pct)) flatness.largest_below_heaviest_pct = pct;
  }
  flatness.at_heaviest_pct = change(flatness.values.back());
  return flatness;
}

const liberty::Group& kit_disable_arc(const liberty::Group& library, const std::string& cell,
                                      const std::string& mode_when) {
  try {
    return report::best_kit_arc(library, cell, "PAD", "OE_N", "three_state_disable", liberty::when_literals(mode_when));
  } catch (const std::runtime_error& error) {
    throw StudyError(error.what());
  }
}

std::vector<std::string> add_pad_capacitors(const std::vector<std::string>& deck, double added_pf) {
  if (!std::isfinite(added_pf) || added_pf < 0) throw StudyError("the added capacitance must be zero or positive");

  // find the .end line; anything after it ngspice does not read
  auto is_end = [](const std::string& line) { return files::lower_case(trimmed(line)) == ".end"; };
  auto end = std::find_if(deck.begin(), deck.end(), is_end);
  if (end == deck.end()) throw StudyError("the deck has no .end line to add the PAD capacitors before");
  if (added_pf == 0) return deck;

  std::vector<std::string> out(deck.begin(), end);
  std::string value = format_number(added_pf) + "p";
  out.push_back("* added PAD capacitance of the disable study");
  out.push_back("cadded_high pad_high 0 " + value);
  out.push_back("cadded_low pad_low 0 " + value);
  out.insert(out.end(), end, deck.end());
  return out;
}

std::string format_study(const DisableStudy& study) {
  std::ostringstream out;
  std::vector<std::string> notes;
  out << "disable study of " << study.cell << ", " << study.corner << ", " << study.mode << ", input transition "
      << format_number(study.transition_ns) << " ns\n\n";

  // delay at each share, one column per edge and added capacitance
  out << "delay in ns from OE_N at its input threshold to PAD moved P % of the VDDIO swing\n";
  out << std::setw(6) << "P %";
  for (const auto& run : study.runs) {
    out << std::setw(20) << ("0 to Z " + pf_label(run.added_pf)) << std::setw(20)
        << ("1 to Z " + pf_label(run.added_pf));
  }
  out << "\n";
  for (size_t row = 0; row < study_shares().size(); row++) {
    out << std::setw(6) << format_number(study_shares()[row]);
    for (const auto& run : study.runs) {
      out << std::setw(20) << delay_cell(run, run.rise, row, notes) << std::setw(20)
          << delay_cell(run, run.fall, row, notes);
    }
    out << "\n";
  }
  for (size_t k = 0; k < notes.size(); k++) out << "  [" << k + 1 << "] " << notes[k] << "\n";
  for (const auto& run : study.runs) {
    if (!run.ok) continue;
    out << "  ngspice " << pf_label(run.added_pf) << ": load " << fixed(run.load_seconds, 1) << " s, transient "
        << fixed(run.seconds, 1) << " s\n";
  }
  out << "\n";

  // share at which the kit delay falls
  out << "kit delay at " << format_number(study.transition_ns) << " ns and its lightest index_2 "
      << format_number(study.kit_rise.index_2.empty() ? 0 : study.kit_rise.index_2.front())
      << " pF, and the share P where Vetrace's curve reaches it\n";
  out << std::left << std::setw(8) << "edge" << std::setw(11) << "table" << std::right << std::setw(8) << "kit ns";
  for (const auto& run : study.runs) out << "  " << std::left << std::setw(40) << pf_label(run.added_pf);
  out << std::right << "\n";
  struct KitRow {
    const char* edge;
    const KitFlatness& kit;
    bool rise;
  };
  for (const KitRow& row : {KitRow{"0 to Z", study.kit_rise, true}, KitRow{"1 to Z", study.kit_fall, false}}) {
    out << std::left << std::setw(8) << row.edge << std::setw(11) << row.kit.table << std::right << std::setw(8)
        << fixed(row.kit.lightest_ns, 3);
    for (const auto& run : study.runs) {
      out << "  " << std::left << std::setw(40) << share_cell(run, row.rise ? run.rise : run.fall, row.kit.lightest_ns);
    }
    out << std::right << "\n";
  }
  out << "\n";

  // kit table across index_2
  out << "kit disable tables at " << format_number(study.transition_ns)
      << " ns across index_2, change from the lightest point\n";
  out << std::setw(12) << "index_2 pF" << std::setw(14) << "cell_rise ns" << std::setw(12) << "change %"
      << std::setw(14) << "cell_fall ns" << std::setw(12) << "change %" << "\n";
  size_t points = std::min(study.kit_rise.values.size(), study.kit_fall.values.size());
  for (size_t k = 0; k < points; k++) {
    auto change = [](const KitFlatness& kit, size_t at) {
      return (kit.values[at] - kit.lightest_ns) / kit.lightest_ns * 100;
    };
    out << std::setw(12) << format_number(study.kit_rise.index_2[k]) << std::setw(14)
        << fixed(study.kit_rise.values[k], 7) << std::setw(12) << percent(change(study.kit_rise, k))
        << std::setw(14) << fixed(study.kit_fall.values[k], 7) << std::setw(12) << percent(change(study.kit_fall, k))
        << "\n";
  }
  out << "  largest change before the heaviest point: cell_rise " << percent(study.kit_rise.largest_below_heaviest_pct)
      << " %, cell_fall " << percent(study.kit_fall.largest_below_heaviest_pct) << " %\n";
  out << "  change at the heaviest point: cell_rise " << percent(study.kit_rise.at_heaviest_pct) << " %, cell_fall "
      << percent(study.kit_fall.at_heaviest_pct) << " %\n\n";

  // hand RC figures
  out << "hand RC time for a pull to move a node by " << format_number(hand_moved_pct)
      << " % of its swing, R C ln(1 / (1 - 0.01))\n";
  out << std::left << std::setw(40) << "capacitance" << std::right << std::setw(12) << "C pF" << std::setw(10)
      << "R ohm" << std::setw(10) << "t ns" << "\n";
  for (const auto& hand : study.hand) {
    out << std::left << std::setw(40) << hand.what << std::right << std::setw(12) << format_number(hand.capacitance_pf)
        << std::setw(10) << format_number(hand.resistance_ohm) << std::setw(10) << fixed(hand.time_ns, 3) << "\n";
  }
  return out.str();
}

int run_disable_study(const characterise::Setup& setup, double transition_ns, const std::vector<double>& added_pf,
                      const std::string& folder, std::ostream& out) {
  using namespace characterise;
  if (!(transition_ns > 0)) throw StudyError("the input transition must be positive");
  if (added_pf.empty()) throw StudyError("the study needs one added capacitance, zero for none");
  DisableStudy study;
  study.cell = setup.pad.cell;
  study.corner = setup.corner.name;
  study.mode = setup.mode.name;
  study.transition_ns = transition_ns;

  // read the kit's disable arc of this mode first, since the runs take minutes
  std::string kit_path = kit_liberty_path(setup.pad.cell, setup.corner.name);
  std::cerr << "disable study: reading " << kit_path << "\n";
  liberty::Group kit;
  try {
    kit = liberty::parse_file(kit_path);
  } catch (const std::exception& error) {
    throw StudyError(error.what());
  }
  const liberty::Group& arc = kit_disable_arc(kit, setup.pad.cell, setup.mode.switch_when);
  std::cerr << "disable study: kit arc " << arc.where() << "when " << *arc.find_simple("when") << "\n";
  study.kit_rise = kit_flatness(arc_table(arc, kit, "cell_rise"), "cell_rise", transition_ns);
  study.kit_fall = kit_flatness(arc_table(arc, kit, "cell_fall"), "cell_fall", transition_ns);
  study.kit_pad_pf = kit_pad_capacitance(kit, setup.pad.cell);

  // hand RC at the heaviest index_2 of each table, alone and with the kit's PAD capacitance on top
  struct Pull {
    const char* edge;
    const KitFlatness& kit;
    double ohm;
  };
  for (const Pull& pull : {Pull{"0 to Z", study.kit_rise, setup.pull_up_ohm},
                           Pull{"1 to Z", study.kit_fall, setup.pull_down_ohm}}) {
    double heaviest = pull.kit.index_2.back();
    study.hand.push_back({std::string(pull.edge) + " heaviest index_2", pull.ohm, heaviest,
                          pull_share_time_ns(pull.ohm, heaviest, hand_moved_pct)});
    study.hand.push_back({std::string(pull.edge) + " heaviest index_2 + kit PAD", pull.ohm,
                          heaviest + study.kit_pad_pf,
                          pull_share_time_ns(pull.ohm, heaviest + study.kit_pad_pf, hand_moved_pct)});
  }

  // run each added capacitance in one session
  fs::create_directories(folder);
  Stimulus stimulus;
  stimulus.transition = transition_ns;
  int failures = 0;
  {
    spice::Session session(folder + "/session.log", false);
    bool loaded = false;
    for (double added : added_pf) {
      std::cerr << "disable study: " << format_number(transition_ns) << " ns, " << pf_label(added) << " on PAD\n";
      AddedRun run = run_added(session, loaded, setup, stimulus, added, folder);
      if (run.ok) {
        std::cerr << "disable study: load took " << fixed(run.load_seconds, 1) << " s, transient "
                  << fixed(run.seconds, 1) << " s\n";
      } else {
        std::cerr << "disable study: run failed: " << run.message << "\n";
        failures++;
      }

      // an edge with no measured share cannot place the kit delay
      std::vector<double> shares, delays;
      for (const auto* curve : {&run.rise, &run.fall}) {
        measured_curve(*curve, shares, delays);
        if (run.ok && shares.empty()) failures++;
      }
      study.runs.push_back(run);
    }
  }

  // print and keep the tables
  std::string text = format_study(study);
  out << text << std::flush;
  std::ofstream copy(folder + "/disable_study.txt");
  copy << text;
  copy.close();
  if (!copy) throw StudyError("cannot write " + folder + "/disable_study.txt");
  std::cerr << "disable study: " << (failures ? "a run or edge failed" : "every run measured") << ", tables in "
            << folder << "/disable_study.txt\n";
  return failures ? 1 : 0;
}

}  // namespace vetrace::check
