// Delay, slew and charge measurements
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace vetrace::characterise {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };

struct Waveform {
  const std::vector<double>& time;
  const std::vector<double>& value;
};

// Rails of one pin's supply domain
struct Rails {
  double low = 0;
  double high = 0;
  double at_pct(double pct) const { return low + (high - low) * pct / 100.0; }
};

// Percentages from the library header
struct EdgeThresholds {
  double input_pct = 50;
  double output_pct = 50;
  double slew_lower_pct = 20;
  double slew_upper_pct = 80;
  double slew_derate = 1;
};

struct EdgeResult {
  double delay = 0;
  double transition = 0;
};

// Check that a waveform is usable
void check_waveform(const Waveform& wave, const std::string& name);

// First crossing of level in the given direction at or after start
double crossing(const Waveform& wave, double level, Edge edge, double start, const std::string& name);

// Delay and transition of one output edge caused by one input edge, inside the edge window [start, stop]
EdgeResult measure_edge(const Waveform& input, const Rails& input_rails, Edge input_edge, const Waveform& output,
                        const Rails& output_rails, Edge output_edge, const EdgeThresholds& thresholds, double start,
                        double stop);

// Turn-off of a driver against a pull, inside the window [start, stop]. The delay runs from the input
// threshold to the output having moved moved_pct of its rails' swing from the level it held at start; the
// transition is its slew between the thresholds' lower and upper levels, divided by the derate.
EdgeResult measure_turn_off(const Waveform& input, const Rails& input_rails, Edge input_edge, const Waveform& output,
                            const Rails& output_rails, Edge output_edge, const EdgeThresholds& thresholds,
                            double moved_pct, double start, double stop);

// Charge into a node over a window by the trapezoid rule
double charge(const Waveform& current, double start, double stop);

// Linear interpolation of a sampled waveform
double value_at(const Waveform& wave, double time);

// Full ramp time whose lower-to-upper part, divided by the derate, equals the index transition
double ramp_time(double index_transition, const EdgeThresholds& thresholds);

}  // namespace vetrace::characterise
