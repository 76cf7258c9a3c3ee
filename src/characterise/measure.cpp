// Delay, slew and charge measurements
#include "characterise/measure.h"

#include <cmath>
#include <optional>
#include <sstream>

namespace vetrace::characterise {

void check_waveform(const Waveform& wave, const std::string& name) {
  if (wave.time.size() < 2 || wave.time.size() != wave.value.size()) {
    throw MeasureError(name + ": waveform has " + std::to_string(wave.time.size()) + " times and " +
                       std::to_string(wave.value.size()) + " values");
  }
  for (size_t i = 0; i < wave.time.size(); i++) {
    if (!std::isfinite(wave.time[i]) || !std::isfinite(wave.value[i])) {
      throw MeasureError(name + ": sample " + std::to_string(i) + " is not a number");
    }
    if (i > 0 && wave.time[i] < wave.time[i - 1]) {
      throw MeasureError(name + ": time runs backwards at sample " + std::to_string(i));
    }
  }
}

double crossing(const Waveform& wave, double level, Edge edge, double start, const std::string& name) {
  check_waveform(wave, name);
  for (size_t i = 1; i < wave.time.size(); i++) {
    if (wave.time[i] < start) continue;
    double before = wave.value[i - 1];
    double after = wave.value[i];
    bool crosses = edge == Edge::rise ? (before < level && after >= level) : (before > level && after <= level);
    if (!crosses) continue;

    // interpolate inside the step
    double fraction = (level - before) / (after - before);
    double time = wave.time[i - 1] + fraction * (wave.time[i] - wave.time[i - 1]);
    if (time >= start) return time;
  }
  std::ostringstream message;
  message << name << ": no " << (edge == Edge::rise ? "rising" : "falling") << " crossing of " << level
          << " V after " << start * 1e9 << " ns";
  throw MeasureError(message.str());
}

// Last crossing in the edge's direction from start up to limit, the first one if none follows it there
double last_crossing_before(const Waveform& wave, double level, Edge edge, double start, double limit,
                            const std::string& name) {
  double last = crossing(wave, level, edge, start, name);
  while (true) {
    double next = 0;
    try {
      next = crossing(wave, level, edge, last + 1e-18, name);
    } catch (const MeasureError&) {
      return last;
    }
    if (next > limit) return last;
    last = next;
  }
}

namespace {

// First strict pass back across level after a crossing, if one lies before stop
std::optional<double> crossing_back(const Waveform& wave, double level, Edge edge, double after, double stop) {
  for (size_t i = 1; i < wave.time.size(); i++) {
    if (wave.time[i] <= after) continue;
    if (wave.time[i - 1] > stop) break;
    double before = wave.value[i - 1];
    double next = wave.value[i];

    // a sample exactly on the level, as on a flat top, does not pass it
    bool back = edge == Edge::rise ? (before >= level && next < level) : (before <= level && next > level);
    if (!back) continue;

    // interpolate inside the step
    double fraction = (level - before) / (next - before);
    double time = wave.time[i - 1] + fraction * (wave.time[i] - wave.time[i - 1]);
    if (time <= stop) return time;
  }
  return std::nullopt;
}

// Refuse an output that passes back across a level inside the window
void check_no_return(const Waveform& output, double level, Edge edge, double after, double stop,
                     const std::string& level_name) {
  std::optional<double> back = crossing_back(output, level, edge, after, stop);
  if (!back) return;
  std::ostringstream message;
  message << "output " << (edge == Edge::rise ? "falls" : "rises") << " back across the " << level_name << " "
          << level << " V at " << *back * 1e9 << " ns, inside the edge window ending at " << stop * 1e9 << " ns";
  throw MeasureError(message.str());
}

// Refuse a crossing that lies past the window end
void check_inside(double time, double stop, const std::string& what) {
  if (time <= stop) return;
  std::ostringstream message;
  message << what << " at " << time * 1e9 << " ns lies after the edge window ending at " << stop * 1e9 << " ns";
  throw MeasureError(message.str());
}

}  // namespace

EdgeResult measure_edge(const Waveform& input, const Rails& input_rails, Edge input_edge, const Waveform& output,
                        const Rails& output_rails, Edge output_edge, const EdgeThresholds& thresholds, double start,
                        double stop) {
  // check the window
  if (!std::isfinite(start) || !std::isfinite(stop) || !(stop > start)) {
    std::ostringstream message;
    message << "edge window from " << start * 1e9 << " ns to " << stop * 1e9 << " ns is empty";
    throw MeasureError(message.str());
  }

  // find the input and output threshold crossings
  double input_time = crossing(input, input_rails.at_pct(thresholds.input_pct), input_edge, start, "input");
  check_inside(input_time, stop, "input threshold crossing");
  double delay_level = output_rails.at_pct(thresholds.output_pct);
  double output_time = crossing(output, delay_level, output_edge, input_time, "output");
  check_inside(output_time, stop, "output delay level crossing");

  // refuse a glitch back across the delay level
  check_no_return(output, delay_level, output_edge, output_time, stop, "delay level");

  // take the slew points around the output threshold crossing
  double lower = output_rails.at_pct(thresholds.slew_lower_pct);
  double upper = output_rails.at_pct(thresholds.slew_upper_pct);
  double first_level = output_edge == Edge::rise ? lower : upper;
  double second_level = output_edge == Edge::rise ? upper : lower;
  // the slew may start before the input threshold, so take the last start crossing before the output threshold
  double first = last_crossing_before(output, first_level, output_edge, start, output_time, "output slew start");
  if (first > output_time) throw MeasureError("output slew start lies after the output threshold");
  double second = crossing(output, second_level, output_edge, output_time, "output slew end");
  check_inside(second, stop, "output slew end crossing");

  // refuse a droop back across the slew end
  check_no_return(output, second_level, output_edge, second, stop, "slew end level");

  EdgeResult result;
  result.delay = output_time - input_time;
  result.transition = (second - first) / thresholds.slew_derate;
  return result;
}

EdgeResult measure_turn_off(const Waveform& input, const Rails& input_rails, Edge input_edge, const Waveform& output,
                            const Rails& output_rails, Edge output_edge, const EdgeThresholds& thresholds,
                            double moved_pct, double start, double stop) {
  // check the window and the share moved
  if (!std::isfinite(start) || !std::isfinite(stop) || !(stop > start)) {
    std::ostringstream message;
    message << "edge window from " << start * 1e9 << " ns to " << stop * 1e9 << " ns is empty";
    throw MeasureError(message.str());
  }
  if (!(moved_pct > 0 && moved_pct < 100)) throw MeasureError("the share moved must lie between 0 and 100 percent");

  // find the input threshold crossing
  double input_time = crossing(input, input_rails.at_pct(thresholds.input_pct), input_edge, start, "input");
  check_inside(input_time, stop, "input threshold crossing");

  // take the driven level at the window start, which must lie beyond the slew start
  double driven = value_at(output, start);
  double lower = output_rails.at_pct(thresholds.slew_lower_pct);
  double upper = output_rails.at_pct(thresholds.slew_upper_pct);
  double first_level = output_edge == Edge::rise ? lower : upper;
  double second_level = output_edge == Edge::rise ? upper : lower;
  bool beyond = output_edge == Edge::rise ? driven < first_level : driven > first_level;
  if (!beyond) {
    std::ostringstream message;
    message << "output starts at " << driven << " V, not driven past the slew start " << first_level << " V";
    throw MeasureError(message.str());
  }

  // find the moved level, searching from the window start so an early move shows as a short delay
  double swing = (output_rails.high - output_rails.low) * moved_pct / 100.0;
  double moved_level = output_edge == Edge::rise ? driven + swing : driven - swing;
  double moved_time = crossing(output, moved_level, output_edge, start, "output moved level");
  check_inside(moved_time, stop, "output moved level crossing");

  // take the slew under the pull, from the last start crossing before its end, refusing a return across its end
  double first = crossing(output, first_level, output_edge, start, "output slew start");
  double second = crossing(output, second_level, output_edge, first, "output slew end");
  check_inside(second, stop, "output slew end crossing");
  first = last_crossing_before(output, first_level, output_edge, first, second, "output slew start");
  check_no_return(output, second_level, output_edge, second, stop, "slew end level");

  EdgeResult result;
  result.delay = moved_time - input_time;
  result.transition = (second - first) / thresholds.slew_derate;
  return result;
}

double charge(const Waveform& current, double start, double stop) {
  check_waveform(current, "current");
  if (!(stop > start)) throw MeasureError("charge window is empty");
  if (start < current.time.front() || stop > current.time.back()) {
    throw MeasureError("charge window lies outside the simulated time");
  }
  double total = 0;
  for (size_t i = 1; i < current.time.size(); i++) {
    double t0 = std::max(current.time[i - 1], start);
    double t1 = std::min(current.time[i], stop);
    if (t1 <= t0) continue;
    total += 0.5 * (value_at(current, t0) + value_at(current, t1)) * (t1 - t0);
  }
  return total;
}

double value_at(const Waveform& wave, double time) {
  check_waveform(wave, "waveform");
  if (time < wave.time.front() || time > wave.time.back()) throw MeasureError("time outside the waveform");
  for (size_t i = 1; i < wave.time.size(); i++) {
    if (wave.time[i] >= time) {
      double span = wave.time[i] - wave.time[i - 1];
      if (span <= 0) return wave.value[i];
      double fraction = (time - wave.time[i - 1]) / span;
      return wave.value[i - 1] + fraction * (wave.value[i] - wave.value[i - 1]);
    }
  }
  return wave.value.back();
}

double ramp_time(double index_transition, const EdgeThresholds& thresholds) {
  double share = (thresholds.slew_upper_pct - thresholds.slew_lower_pct) / 100.0;
  if (!(share > 0) || !(index_transition > 0)) throw MeasureError("ramp needs a positive transition and slew range");
  return index_transition * thresholds.slew_derate / share;
}

}  // namespace vetrace::characterise
