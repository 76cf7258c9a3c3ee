// Pin capacitance and PAD release
#include "characterise/pins.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "characterise/deck.h"

namespace vetrace::characterise {

namespace {

constexpr double nano = 1e-9;
constexpr double pico = 1e-12;

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

}  // namespace

std::vector<PinEvent> release_events() {
  // OUT low for the first pair, high for the second; OUT moves at 22 ns between windows
  return {
      {"PAD", "OE_N=1 OUT=0", Edge::rise, 2, 12},
      {"PAD", "OE_N=1 OUT=0", Edge::fall, 12, 22},
      {"PAD", "OE_N=1 OUT=1", Edge::rise, 24, 34},
      {"PAD", "OE_N=1 OUT=1", Edge::fall, 34, 44},
  };
}

std::vector<PinEvent> out_ramp_events() {
  // each ramp lasts 10 ns and its window keeps 4 ns to settle
  return {
      {"OUT", "OE_N=0", Edge::rise, 2, 16},
      {"OUT", "OE_N=0", Edge::fall, 20, 34},
  };
}

std::vector<PinEvent> oe_n_ramp_events() {
  // OUT low for the first pair, high for the second; OUT moves at 35 ns between windows
  return {
      {"OE_N", "OUT=0", Edge::rise, 2, 16},
      {"OE_N", "OUT=0", Edge::fall, 20, 34},
      {"OE_N", "OUT=1", Edge::rise, 38, 52},
      {"OE_N", "OUT=1", Edge::fall, 56, 70},
  };
}

double events_stop(const std::vector<PinEvent>& events) {
  double stop = 0;
  for (const auto& event : events) stop = std::max(stop, event.stop);
  return stop + 2;
}

std::string event_vector(const std::vector<PinEvent>& events, double low, double high, double edge_ns) {
  if (events.empty()) throw MeasureError("a source needs at least one event");

  // hold the first event's starting level from time zero
  std::ostringstream out;
  double first = events.front().edge == Edge::rise ? low : high;
  out << "[ 0 " << format_number(first);
  double last = 0;
  for (const auto& event : events) {
    double from = event.edge == Edge::rise ? low : high;
    double to = event.edge == Edge::rise ? high : low;
    if (event.start <= last) throw MeasureError("source events overlap at " + format_number(event.start) + " ns");
    out << " " << format_number(event.start) << "n " << format_number(from) << " "
        << format_number(event.start + edge_ns) << "n " << format_number(to);
    last = event.start + edge_ns;
  }
  out << " ]";
  return out.str();
}

std::string step_vector(double at_ns, double low, double high) {
  std::ostringstream out;
  out << "[ 0 " << format_number(low) << " " << format_number(at_ns) << "n " << format_number(low) << " "
      << format_number(at_ns + pull_step_ns) << "n " << format_number(high) << " ]";
  return out.str();
}

double release_hand(double resistance_ohm, double capacitance_pf) {
  if (!(resistance_ohm > 0) || !(capacitance_pf > 0)) {
    throw MeasureError("release limit needs a positive pull resistance and PAD capacitance");
  }
  return std::log(10.0) * resistance_ohm * capacitance_pf * pico / nano;
}

double release_floor(double resistance_ohm, double capacitance_pf) {
  return release_hand(resistance_ohm, capacitance_pf) / release_allowance;
}

double release_limit(double resistance_ohm, double capacitance_pf) {
  return release_allowance * release_hand(resistance_ohm, capacitance_pf);
}

Release measure_release(const Waveform& pad, const Rails& io, const PinEvent& event, double resistance_ohm,
                        double capacitance_pf) {
  Release release;
  release.state = event.state;
  release.toward = event.edge;
  release.resistance = resistance_ohm;
  release.hand = release_hand(resistance_ohm, capacitance_pf);
  release.floor = release_floor(resistance_ohm, capacitance_pf);
  release.limit = release_limit(resistance_ohm, capacitance_pf);
  check_waveform(pad, "PAD");

  std::string subject = "PAD " + event.state + " pulled to " + (event.edge == Edge::rise ? "VDDIO" : "VSSIO");
  double band = io.at_pct(event.edge == Edge::rise ? 90 : 10);
  double start = event.start * nano;
  double stop = event.stop * nano;
  if (pad.time.back() < stop) throw MeasureError("PAD release: the run ends before " + format_number(event.stop) + " ns");

  // find PAD entering the band within the window
  double entered = -1;
  for (size_t i = 1; i < pad.time.size() && pad.time[i] <= stop; i++) {
    if (pad.time[i] < start) continue;
    bool inside = event.edge == Edge::rise ? pad.value[i] >= band : pad.value[i] <= band;
    if (!inside) continue;
    double before = pad.value[i - 1];
    double after = pad.value[i];
    double fraction = after == before ? 1 : (band - before) / (after - before);
    entered = std::max(start, pad.time[i - 1] + std::clamp(fraction, 0.0, 1.0) * (pad.time[i] - pad.time[i - 1]));

    // check PAD stays in the band to the end of the window
    for (size_t k = i + 1; k < pad.time.size() && pad.time[k] <= stop; k++) {
      bool left = event.edge == Edge::rise ? pad.value[k] < band : pad.value[k] > band;
      if (left) {
        std::ostringstream message;
        message << subject << " left the band of " << format_number(band) << " V at "
                << format_number(pad.time[k] / nano)
                << " ns (" << format_number(pad.value[k]) << " V)";
        release.message = message.str();
        return release;
      }
    }
    break;
  }

  // report where PAD stood when it never settled
  if (entered < 0) {
    std::ostringstream message;
    message << subject << " did not come within 10 percent of the rail: " << format_number(value_at(pad, stop))
            << " V after "
            << format_number(event.stop - event.start) << " ns";
    release.message = message.str();
    return release;
  }

  release.settle = (entered - start) / nano;
  release.pass = release.settle >= release.floor && release.settle <= release.limit;
  std::ostringstream message;
  message << subject << " through " << format_number(resistance_ohm) << " ohm settled in "
          << format_number(release.settle) << " ns, bounds "
          << format_number(release.floor) << " to " << format_number(release.limit) << " ns, ln(10) R C "
          << format_number(release.hand) << " ns";
  release.message = message.str();
  return release;
}

RampCharge measure_ramp(const Waveform& source_current, const Rails& rails, double lower_pct, double upper_pct,
                        const PinEvent& event) {
  double swing = rails.at_pct(upper_pct) - rails.at_pct(lower_pct);
  if (!(swing > 0)) throw MeasureError(event.pin + " ramp: the slew range is empty");

  // take the source's charge into the pin over the ramp and its settling
  double delivered = -charge(source_current, event.start * nano, event.stop * nano);
  double signed_swing = event.edge == Edge::rise ? swing : -swing;

  RampCharge ramp;
  ramp.pin = event.pin;
  ramp.state = event.state;
  ramp.edge = event.edge;
  ramp.capacitance = delivered / signed_swing / pico;
  if (!(ramp.capacitance > 0)) {
    throw MeasureError(event.pin + " " + edge_name(event.edge) + " ramp (" + event.state +
                       "): charge over swing is not positive, " + format_number(ramp.capacitance) + " pF");
  }
  return ramp;
}

double mean_capacitance(const std::vector<RampCharge>& ramps, const std::string& pin) {
  double sum = 0;
  int count = 0;
  for (const auto& ramp : ramps) {
    if (ramp.pin != pin) continue;
    sum += ramp.capacitance;
    count++;
  }
  if (count == 0) throw MeasureError("no ramp of pin " + pin + " was measured");
  return sum / count;
}

}  // namespace vetrace::characterise
