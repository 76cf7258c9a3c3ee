// Characterisation runs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/measure.h"
#include "pad/pad.h"
#include "characterise/pins.h"
#include "spice/session.h"

namespace vetrace::characterise {

// The pad's description, as the runs read it
using pad::ArcKind;
using pad::arc_name;
using pad::parse_arc;
using pad::Corner;
using pad::Grid;
using pad::Mode;
using pad::Pad;
using pad::StaticPin;
using pad::find_corner;
using pad::find_grid;
using pad::find_pad;
using pad::kit_liberty_path;
using pad::kit_spice_path;
using pad::level_volts;
using pad::models_path;
using pad::pdk_root;


// Deck line that selects KLU, and the name ngspice reports for it. The characterisation keeps ngspice's default
// solver, since KLU moved enable-arc values of the CI sample by up to 0.58 percent (reports/ci_sample.rst).
inline const std::string klu_option = ".options klu";
inline const std::string klu_name = "KLU";

// Everything a run needs that is fixed before the stimuli start
struct Setup {
  Pad pad;
  Corner corner;
  Mode mode;
  Grid grid;
  EdgeThresholds rise;
  EdgeThresholds fall;
  double pull_up_ohm = 0;      // kit header's three_state_pullup_res
  double pull_down_ohm = 0;    // kit header's three_state_pulldn_res
  std::string project_root;
  std::string netlist_path;
  std::string run_root;     // build/runs/PAD/CORNER
  double pad_capacitance = 0;  // pF
  int first_stimulus = 0;      // a benchmark runs a slice of each list
  int stimulus_count = -1;     // all when negative
  std::string solver;          // ngspice option line of the linear solver, empty for ngspice's default
  std::vector<ArcKind> arcs = {ArcKind::data, ArcKind::enable, ArcKind::disable};
};

enum class StimulusKind { grid, between };

struct Stimulus {
  int index = 0;
  StimulusKind kind = StimulusKind::grid;
  double transition = 0;   // ns, index_1
  double total_load = 0;   // pF, index_2
  double external_load = 0;
};

struct DataResult {
  Stimulus stimulus;
  bool ok = false;
  EdgeResult rise;
  EdgeResult fall;
  std::string message;
};

// Runs of the pins deck: PAD capacitance, PAD release, OUT and OE_N capacitance
struct CapacitanceResult {
  double charge_over_swing = 0;   // pF
  double ac_average = 0;          // pF, mean of AC runs across the same swing
  std::vector<double> ac_bias;
  std::vector<double> ac_values;
  std::vector<Release> releases;
  std::vector<RampCharge> ramps;
  double out_capacitance = 0;     // pF
  double oe_n_capacitance = 0;    // pF
};

// Grid and probe points in a fixed order
std::vector<Stimulus> stimulus_list(const Grid& grid, double pad_capacitance);
double lightest_load(double pad_capacitance);

// The disable arc has no load index: its grid points are the transitions alone
std::vector<Stimulus> disable_stimuli(const Grid& grid);
std::vector<Stimulus> arc_stimuli(ArcKind arc, const Grid& grid, double pad_capacitance);

// Piecewise-linear sources of one enable or disable stimulus, times in ns
struct Point {
  double time;
  double value;
};

struct SwitchTiming {
  std::vector<Point> oe_n, hold;   // hold is the enable deck's switch, empty for the disable deck
  double rise_start, rise_stop;   // window of the PAD rise: Z to 1 (enable) or 0 to Z (disable)
  double fall_start, fall_stop;   // window of the PAD fall: Z to 0 (enable) or 1 to Z (disable)
  double stop;
  double max_step;
};

SwitchTiming enable_timing(const Setup& setup, const Stimulus& stimulus);
SwitchTiming disable_timing(const Setup& setup, const Stimulus& stimulus);
std::string pwl_points(const std::vector<Point>& points);

// Fields every deck template takes: models, netlist, corner supplies, static pins and the cell
std::map<std::string, std::string> common_fields(const Setup& setup);

std::vector<std::string> data_deck(const Setup& setup, const Stimulus& first);
std::vector<std::string> arc_deck(const Setup& setup, ArcKind arc, const Stimulus& first);
std::vector<std::string> pins_deck(const Setup& setup);

CapacitanceResult run_pins(const Setup& setup, const std::string& folder);

// One stimulus in a session that holds the arc's deck
DataResult run_stimulus(spice::Session& session, const Setup& setup, ArcKind arc, const Stimulus& stimulus);

void run_worker(const Setup& setup, int worker, int workers);
std::string results_file(ArcKind arc);
std::vector<DataResult> merge_results(const Setup& setup, int workers, ArcKind arc = ArcKind::data);

// Result files
std::string result_line(const DataResult& result);
DataResult parse_result_line(const std::string& line);

}  // namespace vetrace::characterise
