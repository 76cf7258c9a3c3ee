// Delay, slew and charge measurement tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "characterise/measure.h"

using vetrace::characterise::Edge;
using vetrace::characterise::EdgeResult;
using vetrace::characterise::EdgeThresholds;
using vetrace::characterise::MeasureError;
using vetrace::characterise::Rails;
using vetrace::characterise::Waveform;
using vetrace::characterise::charge;
using vetrace::characterise::check_waveform;
using vetrace::characterise::crossing;
using vetrace::characterise::measure_edge;
using vetrace::characterise::measure_turn_off;
using vetrace::characterise::ramp_time;
using vetrace::characterise::value_at;

namespace {

constexpr double nano = 1e-9;

void report(const std::string& message) { std::cout << "[measure] " << message << std::endl; }

std::string in_ns(double seconds) {
  std::ostringstream out;
  out.precision(4);
  out << seconds / nano << " ns";
  return out.str();
}

// A sampled waveform that owns its vectors
struct Sampled {
  std::vector<double> time;
  std::vector<double> value;
  Waveform wave() const { return {time, value}; }
};

// Input edge on the core rails: flat, then a 1 ps ramp at 1 ns, then flat to 6 ns
Sampled input_step(Edge edge) {
  double from = edge == Edge::rise ? 0 : 1.8;
  double to = edge == Edge::rise ? 1.8 : 0;
  return {{0, 1.0 * nano, 1.001 * nano, 6 * nano}, {from, from, to, to}};
}

// Output RC edge on the IO rails starting at t0, sampled every 0.1 ps to 6 ns
Sampled output_rc(Edge edge, double t0, double tau) {
  Sampled out;
  const double step = 0.1e-12;
  for (int i = 0; i <= 60000; i++) {
    double t = i * step;
    double decay = t < t0 ? 1.0 : std::exp(-(t - t0) / tau);
    out.time.push_back(t);
    out.value.push_back(edge == Edge::rise ? 3.3 * (1 - decay) : 3.3 * decay);
  }
  return out;
}

// A linear ramp from 0 to 3.3 V between 1 ns and 2 ns, flat either side
Sampled rising_ramp() { return {{0, 1 * nano, 2 * nano, 3 * nano}, {0, 0, 3.3, 3.3}}; }

const Rails core{0, 1.8};
const Rails io{0, 3.3};

// Rising output on the IO rails: a 0.2 ns edge at 5 ns, and a 0.2 ns triangle from the rail to extreme volts
// centred at excursion_time; a falling output is the mirror image, so extreme is given as for a rise
Sampled edge_with_excursion(Edge edge, double excursion_time, double extreme) {
  std::vector<std::pair<double, double>> points = {{0, 0}, {5 * nano, 0}, {5.2 * nano, 3.3}, {10 * nano, 3.3}};
  double rail = excursion_time < 5 * nano ? 0 : 3.3;
  points.push_back({excursion_time - 0.1 * nano, rail});
  points.push_back({excursion_time, extreme});
  points.push_back({excursion_time + 0.1 * nano, rail});
  std::sort(points.begin(), points.end());

  Sampled out;
  for (const auto& [time, value] : points) {
    out.time.push_back(time);
    out.value.push_back(edge == Edge::rise ? value : 3.3 - value);
  }
  return out;
}

// Edge of the given sense on an output, from an input step at 1 ns, inside [0, stop]
EdgeResult measure_output(Edge edge, const Sampled& output, double stop) {
  Sampled input = input_step(edge);
  return measure_edge(input.wave(), core, edge, output.wave(), io, edge, EdgeThresholds{}, 0, stop);
}

// Message of the MeasureError a call throws, or "" if it throws none
template <typename Call>
std::string failure_of(Call call) {
  try {
    call();
  } catch (const MeasureError& error) {
    return error.what();
  }
  return "";
}

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rising" : "falling"; }

}  // namespace

// Edges

TEST(MeasureEdge, RcRiseMatchesHandCalculation) {
  const double t0 = 1.2 * nano;
  const double tau = 0.5 * nano;
  Sampled input = input_step(Edge::rise);
  Sampled output = output_rc(Edge::rise, t0, tau);
  EdgeResult result =
      measure_edge(input.wave(), core, Edge::rise, output.wave(), io, Edge::rise, EdgeThresholds{}, 0, 6 * nano);

  // 50% of the input falls halfway up the 1 ps ramp
  double input_half = 1.0005 * nano;
  double delay = t0 - input_half + tau * std::log(2.0);
  double transition = tau * std::log(4.0);
  report("RC rise delay " + in_ns(result.delay) + " (expected " + in_ns(delay) + "), transition " +
         in_ns(result.transition) + " (expected " + in_ns(transition) + ")");
  EXPECT_NEAR(result.delay, delay, 0.005 * delay);
  EXPECT_NEAR(result.transition, transition, 0.005 * transition);
}

TEST(MeasureEdge, RcFallMatchesHandCalculation) {
  // Use another tau than the rise so a swapped edge shows
  const double t0 = 1.3 * nano;
  const double tau = 0.3 * nano;
  Sampled input = input_step(Edge::fall);
  Sampled output = output_rc(Edge::fall, t0, tau);
  EdgeResult result =
      measure_edge(input.wave(), core, Edge::fall, output.wave(), io, Edge::fall, EdgeThresholds{}, 0, 6 * nano);

  double delay = t0 - 1.0005 * nano + tau * std::log(2.0);
  double transition = tau * std::log(4.0);
  report("RC fall delay " + in_ns(result.delay) + " (expected " + in_ns(delay) + "), transition " +
         in_ns(result.transition) + " (expected " + in_ns(transition) + ")");
  EXPECT_NEAR(result.delay, delay, 0.005 * delay);
  EXPECT_NEAR(result.transition, transition, 0.005 * transition);
}

TEST(MeasureEdge, WrongSenseThrows) {
  Sampled rising_input = input_step(Edge::rise);
  Sampled rising_output = output_rc(Edge::rise, 1.2 * nano, 0.5 * nano);

  // Ask for a falling output on a rising one, then a falling input on a rising one
  EXPECT_THROW(measure_edge(rising_input.wave(), core, Edge::rise, rising_output.wave(), io, Edge::fall,
                            EdgeThresholds{}, 0, 6 * nano),
               MeasureError);
  EXPECT_THROW(measure_edge(rising_input.wave(), core, Edge::fall, rising_output.wave(), io, Edge::rise,
                            EdgeThresholds{}, 0, 6 * nano),
               MeasureError);
  report("falling edge asked of rising waveforms refused");
}

TEST(MeasureEdge, DerateDividesTransition) {
  const double tau = 0.5 * nano;
  Sampled input = input_step(Edge::rise);
  Sampled output = output_rc(Edge::rise, 1.2 * nano, tau);
  EdgeThresholds full;
  EdgeThresholds derated;
  derated.slew_derate = 0.5;

  EdgeResult plain = measure_edge(input.wave(), core, Edge::rise, output.wave(), io, Edge::rise, full, 0, 6 * nano);
  EdgeResult halved =
      measure_edge(input.wave(), core, Edge::rise, output.wave(), io, Edge::rise, derated, 0, 6 * nano);

  // transition = (t80 - t20) / slew_derate, so a derate of 0.5 doubles it; the delay stays
  double transition = tau * std::log(4.0) / 0.5;
  report("derate 0.5: transition " + in_ns(halved.transition) + " (expected " + in_ns(transition) + ")");
  EXPECT_NEAR(halved.transition, transition, 0.005 * transition);
  EXPECT_NEAR(halved.transition, 2 * plain.transition, 1e-15);
  EXPECT_DOUBLE_EQ(halved.delay, plain.delay);
}

TEST(MeasureEdge, SlewStartingBeforeInputThreshold) {
  // A slow input whose 50% point (2 ns) lies after the output's 20% point (1.9 ns)
  Sampled input{{0, 1 * nano, 3 * nano, 6 * nano}, {0, 0, 1.8, 1.8}};
  Sampled output{{0, 1.5 * nano, 3.5 * nano, 6 * nano}, {0, 0, 3.3, 3.3}};

  // Output 50% at 2.5 ns; 20% at 1.9 ns and 80% at 3.1 ns
  EdgeResult result;
  ASSERT_NO_THROW(result = measure_edge(input.wave(), core, Edge::rise, output.wave(), io, Edge::rise,
                                        EdgeThresholds{}, 0, 6 * nano));
  report("early slew: delay " + in_ns(result.delay) + ", transition " + in_ns(result.transition));
  EXPECT_NEAR(result.delay, 0.5 * nano, 1e-15);
  EXPECT_NEAR(result.transition, 1.2 * nano, 1e-15);
}

// Glitches and droops

TEST(MeasureGlitch, RailGlitchAheadOfEdgeFails) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // Reach the far rail at 1.5 ns and come back before the real edge at 5 ns
    Sampled output = edge_with_excursion(edge, 1.5 * nano, 3.3);
    std::string message = failure_of([&] { measure_output(edge, output, 10 * nano); });
    report(edge_name(edge) + " output, rail glitch at 1.5 ns: " + message);
    EXPECT_NE(message.find("delay level 1.65 V"), std::string::npos) << message;
    EXPECT_NE(message.find("at 1.55 ns"), std::string::npos) << message;
  }
}

TEST(MeasureGlitch, DroopPastSlewEndFails) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // Droop 0.1 V back past the slew end level at 7 ns, after the real edge
    Sampled output = edge_with_excursion(edge, 7 * nano, io.at_pct(80) - 0.1);
    std::string message = failure_of([&] { measure_output(edge, output, 10 * nano); });
    report(edge_name(edge) + " output, droop at 7 ns: " + message);
    std::string level = edge == Edge::rise ? "slew end level 2.64 V" : "slew end level 0.66 V";
    EXPECT_NE(message.find(level), std::string::npos) << message;
    EXPECT_NE(message.find("at 6.98"), std::string::npos) << message;
  }
}

TEST(MeasureGlitch, GlitchAndDroopAfterStopPass) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // Put a rail glitch and a droop at 7 ns, after a window ending at 6.5 ns
    const std::vector<std::pair<std::string, Sampled>> cases = {
        {"rail glitch", edge_with_excursion(edge, 7 * nano, 0)},
        {"droop", edge_with_excursion(edge, 7 * nano, io.at_pct(80) - 0.1)},
    };
    for (const auto& [name, output] : cases) {
      EdgeResult result;
      ASSERT_NO_THROW(result = measure_output(edge, output, 6.5 * nano)) << edge_name(edge) << " " << name;
      report(edge_name(edge) + " output, " + name + " after the window: delay " + in_ns(result.delay) +
             ", transition " + in_ns(result.transition));
      EXPECT_NEAR(result.delay, (5.1 - 1.0005) * nano, 1e-15);
      EXPECT_NEAR(result.transition, 0.12 * nano, 1e-15);

      // Check the same waveform fails once the window reaches it
      EXPECT_THROW(measure_output(edge, output, 10 * nano), MeasureError) << edge_name(edge) << " " << name;
    }
  }
}

TEST(MeasureGlitch, JustShortOfLevelPassesJustPastFails) {
  const double margin = 0.001;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // Peak a glitch 1 mV either side of the delay level, and droop 1 mV either side of the slew end level
    double delay_level = io.at_pct(50);
    double slew_end = io.at_pct(80);
    Sampled short_glitch = edge_with_excursion(edge, 1.5 * nano, delay_level - margin);
    Sampled past_glitch = edge_with_excursion(edge, 1.5 * nano, delay_level + margin);
    Sampled short_droop = edge_with_excursion(edge, 7 * nano, slew_end + margin);
    Sampled past_droop = edge_with_excursion(edge, 7 * nano, slew_end - margin);

    for (const Sampled* output : {&short_glitch, &short_droop}) {
      EdgeResult result;
      ASSERT_NO_THROW(result = measure_output(edge, *output, 10 * nano)) << edge_name(edge);
      EXPECT_NEAR(result.delay, (5.1 - 1.0005) * nano, 1e-15);
      EXPECT_NEAR(result.transition, 0.12 * nano, 1e-15);
    }
    std::string glitch = failure_of([&] { measure_output(edge, past_glitch, 10 * nano); });
    std::string droop = failure_of([&] { measure_output(edge, past_droop, 10 * nano); });
    report(edge_name(edge) + " output 1 mV short passes; 1 mV past: " + glitch + "; " + droop);
    EXPECT_NE(glitch.find("delay level"), std::string::npos) << glitch;
    EXPECT_NE(droop.find("slew end level"), std::string::npos) << droop;
  }
}

TEST(MeasureGlitch, SampleOnLevelIsNoRecrossing) {
  EdgeThresholds thresholds;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    double delay_level = io.at_pct(thresholds.output_pct);
    double slew_end = io.at_pct(edge == Edge::rise ? thresholds.slew_upper_pct : thresholds.slew_lower_pct);
    double far = edge == Edge::rise ? 3.3 : 0;
    double near = 3.3 - far;

    // Hold each level flat on samples, then come back from the rail to exactly the slew end and leave again
    Sampled output{{0, 5 * nano, 5.1 * nano, 5.5 * nano, 5.6 * nano, 6 * nano, 6.1 * nano, 7 * nano, 7.1 * nano,
                    10 * nano},
                   {near, near, delay_level, delay_level, slew_end, slew_end, far, slew_end, far, far}};
    EdgeResult result;
    ASSERT_NO_THROW(result = measure_output(edge, output, 10 * nano)) << edge_name(edge);
    report(edge_name(edge) + " output resting on its levels: delay " + in_ns(result.delay));
    EXPECT_NEAR(result.delay, (5.1 - 1.0005) * nano, 1e-15);
  }
}

// Edge windows

TEST(MeasureWindow, EdgePastStopThrows) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // A clean edge: its excursion stays on the rail
    Sampled output = edge_with_excursion(edge, 8 * nano, 3.3);

    // Delay level at 5.1 ns, slew end at 5.16 ns
    std::string delay = failure_of([&] { measure_output(edge, output, 5.05 * nano); });
    std::string slew = failure_of([&] { measure_output(edge, output, 5.15 * nano); });
    EXPECT_NO_THROW(measure_output(edge, output, 5.17 * nano)) << edge_name(edge);
    report(edge_name(edge) + " edge past the window: " + delay + "; " + slew);
    EXPECT_NE(delay.find("output delay level crossing"), std::string::npos) << delay;
    EXPECT_NE(slew.find("output slew end crossing"), std::string::npos) << slew;
  }
}

TEST(MeasureWindow, GlitchOnTheWindowEnd) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // A rail glitch centred at 7 ns passes back across the slew end level first, at 6.92 ns
    Sampled output = edge_with_excursion(edge, 7 * nano, 0);
    EXPECT_NO_THROW(measure_output(edge, output, 6.91 * nano)) << edge_name(edge);
    std::string message = failure_of([&] { measure_output(edge, output, 6.93 * nano); });
    report(edge_name(edge) + " glitch just inside a window ending at 6.93 ns: " + message);
    EXPECT_NE(message.find("slew end level"), std::string::npos) << message;
    EXPECT_NE(message.find("at 6.92 ns"), std::string::npos) << message;
  }
}

TEST(MeasureWindow, EmptyOrGarbledWindowThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  Sampled input = input_step(Edge::rise);
  Sampled output = edge_with_excursion(Edge::rise, 8 * nano, 3.3);
  const std::vector<std::pair<double, double>> windows = {
      {0, 0}, {6 * nano, 2 * nano}, {0, nan}, {nan, 10 * nano}, {0, inf}, {-inf, 10 * nano}};
  for (const auto& [start, stop] : windows) {
    EXPECT_THROW(measure_edge(input.wave(), core, Edge::rise, output.wave(), io, Edge::rise, EdgeThresholds{},
                              start, stop),
                 MeasureError)
        << start << " to " << stop;
  }
  report("empty, inverted and non-finite windows refused: " + std::to_string(windows.size()) + " cases");
}

// Crossings

TEST(MeasureCrossing, LevelAboveMaximumThrows) {
  Sampled ramp = rising_ramp();
  EXPECT_THROW(crossing(ramp.wave(), 3.3001, Edge::rise, 0, "ramp"), MeasureError);

  // Find a level just under the top near the end of the ramp
  double time = crossing(ramp.wave(), 3.2999, Edge::rise, 0, "ramp");
  double expected = (1 + 3.2999 / 3.3) * nano;
  report("crossing of 3.2999 V at " + in_ns(time) + ", 3.3001 V refused");
  EXPECT_NEAR(time, expected, 1e-18);
}

TEST(MeasureCrossing, NoFallingCrossingOnRisingWaveform) {
  Sampled ramp = rising_ramp();
  EXPECT_THROW(crossing(ramp.wave(), 1.65, Edge::fall, 0, "ramp"), MeasureError);
  EXPECT_NEAR(crossing(ramp.wave(), 1.65, Edge::rise, 0, "ramp"), 1.5 * nano, 1e-18);
  report("no falling crossing found on a rising ramp");
}

TEST(MeasureCrossing, StartAfterOnlyCrossingThrows) {
  Sampled ramp = rising_ramp();

  // Start inside the step that holds the crossing, then after it
  EXPECT_NEAR(crossing(ramp.wave(), 1.65, Edge::rise, 1.4 * nano, "ramp"), 1.5 * nano, 1e-18);
  EXPECT_THROW(crossing(ramp.wave(), 1.65, Edge::rise, 1.6 * nano, "ramp"), MeasureError);
  EXPECT_THROW(crossing(ramp.wave(), 1.65, Edge::rise, 2.5 * nano, "ramp"), MeasureError);
  report("crossing before the start refused");
}

TEST(MeasureCrossing, MessageNamesWaveform) {
  Sampled ramp = rising_ramp();
  try {
    crossing(ramp.wave(), 4, Edge::rise, 0, "pad");
    FAIL() << "a crossing of 4 V was found on a 3.3 V ramp";
  } catch (const MeasureError& error) {
    report(std::string("message: ") + error.what());
    EXPECT_EQ(std::string(error.what()).rfind("pad:", 0), 0u) << error.what();
    EXPECT_NE(std::string(error.what()).find("rising"), std::string::npos) << error.what();
  }
}

// Garbled vectors

TEST(MeasureWaveform, GarbledVectorsThrow) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  const std::vector<std::pair<std::string, Sampled>> cases = {
      {"unequal lengths", {{0, 1, 2}, {0, 1}}},
      {"NaN value", {{0, 1, 2}, {0, nan, 2}}},
      {"NaN time", {{0, nan, 2}, {0, 1, 2}}},
      {"infinite value", {{0, 1, 2}, {0, 1, inf}}},
      {"time running backwards", {{0, 2, 1}, {0, 1, 2}}},
      {"one sample", {{0}, {0}}},
      {"no samples", {{}, {}}},
  };
  for (const auto& [name, sampled] : cases) {
    EXPECT_THROW(check_waveform(sampled.wave(), name), MeasureError) << name;
    EXPECT_THROW(crossing(sampled.wave(), 0.5, Edge::rise, 0, name), MeasureError) << name;
    EXPECT_THROW(value_at(sampled.wave(), 0.5), MeasureError) << name;
    EXPECT_THROW(charge(sampled.wave(), 0.2, 0.8), MeasureError) << name;
  }
  report("garbled vectors refused: " + std::to_string(cases.size()) + " cases");
}

TEST(MeasureWaveform, GarbledOutputFailsEdge) {
  Sampled input = input_step(Edge::rise);
  Sampled output = output_rc(Edge::rise, 1.2 * nano, 0.5 * nano);
  output.value[30000] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(
      measure_edge(input.wave(), core, Edge::rise, output.wave(), io, Edge::rise, EdgeThresholds{}, 0, 6 * nano),
      MeasureError);
  report("NaN in the output refused by measure_edge");
}

// Charge

TEST(MeasureCharge, ConstantCurrent) {
  Sampled current{{0, 1 * nano, 2 * nano, 3 * nano, 4 * nano, 5 * nano}, {1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3}};

  // 1 mA for 2 ns, once on samples and once between them
  double on_samples = charge(current.wave(), 1 * nano, 3 * nano);
  double between = charge(current.wave(), 1.5 * nano, 3.5 * nano);
  report("1 mA over 2 ns: " + std::to_string(on_samples * 1e12) + " pC");
  EXPECT_NEAR(on_samples, 2e-12, 1e-24);
  EXPECT_NEAR(between, 2e-12, 1e-24);
}

TEST(MeasureCharge, RampingCurrent) {
  // 0 to 1 mA over 2 ns; 0.5 to 1.5 ns averages 0.5 mA
  Sampled current{{0, 2 * nano}, {0, 1e-3}};
  double total = charge(current.wave(), 0.5 * nano, 1.5 * nano);
  report("ramping current over 1 ns: " + std::to_string(total * 1e12) + " pC");
  EXPECT_NEAR(total, 0.5e-12, 1e-24);
}

TEST(MeasureCharge, WindowOutsideOrEmptyThrows) {
  Sampled current{{0, 1 * nano, 2 * nano}, {1e-3, 1e-3, 1e-3}};
  EXPECT_THROW(charge(current.wave(), 1 * nano, 3 * nano), MeasureError);
  EXPECT_THROW(charge(current.wave(), -1 * nano, 1 * nano), MeasureError);
  EXPECT_THROW(charge(current.wave(), 1 * nano, 1 * nano), MeasureError);
  EXPECT_THROW(charge(current.wave(), 1.5 * nano, 0.5 * nano), MeasureError);
  report("charge windows outside the run or empty refused");
}

// Ramp time

TEST(MeasureRamp, FullRampFromIndexTransition) {
  EdgeThresholds plain;
  EdgeThresholds derated;
  derated.slew_derate = 0.5;
  double full = ramp_time(1.0, plain);
  double half = ramp_time(1.0, derated);
  report("ramp for 1 ns at 20/80: " + std::to_string(full) + " ns, derate 0.5: " + std::to_string(half) + " ns");
  EXPECT_NEAR(full, 1.0 / 0.6, 1e-12);
  EXPECT_NEAR(half, 0.5 / 0.6, 1e-12);

  // Check the ramp measures back to the index transition
  Sampled ramp{{0, 1, 1 + full, 4}, {0, 0, 3.3, 3.3}};
  double t20 = crossing(ramp.wave(), io.at_pct(20), Edge::rise, 0, "ramp");
  double t80 = crossing(ramp.wave(), io.at_pct(80), Edge::rise, 0, "ramp");
  EXPECT_NEAR(t80 - t20, 1.0, 1e-12);
}

TEST(MeasureRamp, ZeroTransitionThrows) {
  EXPECT_THROW(ramp_time(0, EdgeThresholds{}), MeasureError);
  EXPECT_THROW(ramp_time(-0.1, EdgeThresholds{}), MeasureError);
  EdgeThresholds inverted;
  inverted.slew_lower_pct = 80;
  inverted.slew_upper_pct = 20;
  EXPECT_THROW(ramp_time(1.0, inverted), MeasureError);
  report("zero transition and inverted slew range refused");
}

// Interpolation

TEST(MeasureValue, InsideAtSampleAndOutside) {
  Sampled wave{{0, 1 * nano, 3 * nano}, {0, 2, 1}};
  EXPECT_NEAR(value_at(wave.wave(), 0.5 * nano), 1.0, 1e-12);
  EXPECT_NEAR(value_at(wave.wave(), 2 * nano), 1.5, 1e-12);
  EXPECT_EQ(value_at(wave.wave(), 1 * nano), 2.0);
  EXPECT_EQ(value_at(wave.wave(), 0), 0.0);
  EXPECT_EQ(value_at(wave.wave(), 3 * nano), 1.0);
  EXPECT_THROW(value_at(wave.wave(), -0.1 * nano), MeasureError);
  EXPECT_THROW(value_at(wave.wave(), 3.1 * nano), MeasureError);
  report("value_at inside, on samples and outside");
}

// Turn-off

namespace {

// Output on the IO rails held at driven until t0, then pulled toward the far rail with time constant tau,
// sampled every 0.1 ps to 6 ns; a rising output is pulled to 3.3 V and a falling one to 0
Sampled pulled_output(Edge edge, double driven, double t0, double tau) {
  double far = edge == Edge::rise ? 3.3 : 0;
  Sampled out;
  const double step = 0.1e-12;
  for (int i = 0; i <= 60000; i++) {
    double t = i * step;
    double decay = t < t0 ? 1.0 : std::exp(-(t - t0) / tau);
    out.time.push_back(t);
    out.value.push_back(far + (driven - far) * decay);
  }
  return out;
}

// Time at which such an output reaches level
double pulled_time(Edge edge, double driven, double t0, double tau, double level) {
  double far = edge == Edge::rise ? 3.3 : 0;
  return t0 + tau * std::log((far - driven) / (far - level));
}

// Level a pulled output reaches once it has moved moved_pct of the IO swing from driven
double moved_level(Edge edge, double driven, double moved_pct) {
  double swing = 3.3 * moved_pct / 100;
  return edge == Edge::rise ? driven + swing : driven - swing;
}

// Turn-off with a 0.2 ns linear edge at 2 ns from the rail opposite the pull, and a 0.2 ns triangle back
// toward it from the far rail to extreme volts centred at bump_time, to 10 ns; extreme is given as for a rise
Sampled released_with_bump(Edge edge, double bump_time, double extreme) {
  const std::vector<std::pair<double, double>> points = {
      {0, 0},      {2 * nano, 0}, {2.2 * nano, 3.3}, {bump_time - 0.1 * nano, 3.3}, {bump_time, extreme},
      {bump_time + 0.1 * nano, 3.3}, {10 * nano, 3.3}};
  Sampled out;
  for (const auto& [time, value] : points) {
    out.time.push_back(time);
    out.value.push_back(edge == Edge::rise ? value : 3.3 - value);
  }
  return out;
}

// Turn-off of an output after a rising input step at 1 ns, inside [start, stop]
EdgeResult turn_off(Edge edge, const Sampled& output, double moved_pct, double start, double stop,
                    const EdgeThresholds& thresholds = EdgeThresholds{}) {
  Sampled input = input_step(Edge::rise);
  return measure_turn_off(input.wave(), core, Edge::rise, output.wave(), io, edge, thresholds, moved_pct, start,
                          stop);
}

// Input 50% point halfway up its 1 ps ramp
constexpr double input_half = 1.0005 * nano;

// Sampling error allowed on a hand figure, 1 fs
constexpr double sampling_tolerance = 1e-15;

}  // namespace

TEST(TurnOff, RcPullMatchesHandCalculation) {
  const double t0 = 1.4 * nano;
  const double tau = 0.6 * nano;
  const std::vector<std::pair<Edge, double>> cases = {{Edge::fall, 3.3}, {Edge::rise, 0}};
  for (const auto& [edge, driven] : cases) {
    Sampled output = pulled_output(edge, driven, t0, tau);
    EdgeResult result = turn_off(edge, output, 10, 0, 6 * nano);

    // 10% of 3.3 V from the rail takes tau ln(1 / 0.9); 20% to 80% takes tau ln(4) either way
    double delay = t0 + tau * std::log(1 / 0.9) - input_half;
    double transition = tau * std::log(4.0);
    report(edge_name(edge) + " turn-off from " + std::to_string(driven) + " V: delay " + in_ns(result.delay) +
           " (expected " + in_ns(delay) + "), transition " + in_ns(result.transition) + " (expected " +
           in_ns(transition) + ")");
    EXPECT_NEAR(result.delay, delay, sampling_tolerance) << edge_name(edge);
    EXPECT_NEAR(result.transition, transition, sampling_tolerance) << edge_name(edge);
  }
}

TEST(TurnOff, RisingFromNearLowRail) {
  // Driven at 50 mV, so the moved level is 0.38 V and the pull starts 3.25 V from its rail
  const double t0 = 1.4 * nano;
  const double tau = 0.6 * nano;
  const double driven = 0.05;
  Sampled output = pulled_output(Edge::rise, driven, t0, tau);
  EdgeResult result = turn_off(Edge::rise, output, 10, 0, 6 * nano);

  double delay = pulled_time(Edge::rise, driven, t0, tau, moved_level(Edge::rise, driven, 10)) - input_half;
  double transition = tau * std::log(4.0);
  report("rising turn-off from 50 mV: delay " + in_ns(result.delay) + " (expected " + in_ns(delay) +
         "), transition " + in_ns(result.transition) + " (expected " + in_ns(transition) + ")");
  EXPECT_NEAR(delay, t0 + tau * std::log(3.25 / 2.92) - input_half, 1e-18);
  EXPECT_NEAR(result.delay, delay, sampling_tolerance);
  EXPECT_NEAR(result.transition, transition, sampling_tolerance);
}

TEST(TurnOff, DoubledOrHalvedTauCaught) {
  const double t0 = 1.4 * nano;
  const double tau = 0.6 * nano;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    double driven = edge == Edge::rise ? 0 : 3.3;
    double delay = t0 + tau * std::log(1 / 0.9) - input_half;
    double transition = tau * std::log(4.0);
    for (double factor : {2.0, 0.5}) {
      Sampled output = pulled_output(edge, driven, t0, factor * tau);
      EdgeResult result = turn_off(edge, output, 10, 0, 6 * nano);
      report(edge_name(edge) + " turn-off with tau x" + std::to_string(factor) + ": delay " + in_ns(result.delay) +
             ", transition " + in_ns(result.transition) + " against " + in_ns(transition));

      // Check the wrong tau lies far outside the tolerance and the transition scales with it
      EXPECT_GT(std::fabs(result.delay - delay), 1000 * sampling_tolerance) << edge_name(edge) << " x" << factor;
      EXPECT_GT(std::fabs(result.transition - transition), 1000 * sampling_tolerance)
          << edge_name(edge) << " x" << factor;
      EXPECT_NEAR(result.transition, factor * transition, sampling_tolerance) << edge_name(edge) << " x" << factor;
    }
  }
}

TEST(TurnOff, DerateDividesTransition) {
  const double tau = 0.6 * nano;
  Sampled output = pulled_output(Edge::fall, 3.3, 1.4 * nano, tau);
  EdgeThresholds derated;
  derated.slew_derate = 0.5;
  EdgeResult plain = turn_off(Edge::fall, output, 10, 0, 6 * nano);
  EdgeResult halved = turn_off(Edge::fall, output, 10, 0, 6 * nano, derated);

  // transition = (t20 - t80) / slew_derate, so a derate of 0.5 doubles it; the delay stays
  double transition = tau * std::log(4.0) / 0.5;
  report("turn-off at derate 0.5: transition " + in_ns(halved.transition) + " (expected " + in_ns(transition) + ")");
  EXPECT_NEAR(halved.transition, transition, sampling_tolerance);
  EXPECT_NEAR(halved.transition, 2 * plain.transition, 1e-18);
  EXPECT_DOUBLE_EQ(halved.delay, plain.delay);
}

TEST(TurnOff, MovedShareInsideLimits) {
  const double t0 = 1.4 * nano;
  const double tau = 0.6 * nano;
  Sampled output = pulled_output(Edge::fall, 3.3, t0, tau);

  // Pass just inside 0 and close under 100, where the pull ends 3.3 mV above its rail at 5.54 ns
  for (double moved_pct : {1e-6, 99.9}) {
    EdgeResult result = turn_off(Edge::fall, output, moved_pct, 0, 6 * nano);
    double delay = pulled_time(Edge::fall, 3.3, t0, tau, moved_level(Edge::fall, 3.3, moved_pct)) - input_half;
    report("turn-off moved " + std::to_string(moved_pct) + "%: delay " + in_ns(result.delay) + " (expected " +
           in_ns(delay) + ")");
    EXPECT_NEAR(result.delay, delay, sampling_tolerance) << moved_pct;
  }

  // Refuse the limits themselves and anything past them
  const double nan = std::numeric_limits<double>::quiet_NaN();
  for (double moved_pct : {0.0, -1e-9, 100.0, 100 + 1e-9, nan}) {
    std::string message = failure_of([&] { turn_off(Edge::fall, output, moved_pct, 0, 6 * nano); });
    EXPECT_NE(message.find("share moved"), std::string::npos) << moved_pct << ": " << message;
  }
  report("moved shares 0, 100, just past them and NaN refused");
}

TEST(TurnOff, OutputStartingPastSlewStartThrows) {
  const double margin = 0.001;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // The slew start is 0.66 V for a rise and 2.64 V for a fall; start 1 mV short of it, on it and 1 mV past it
    double slew_start = io.at_pct(edge == Edge::rise ? 20 : 80);
    double toward = edge == Edge::rise ? margin : -margin;
    Sampled short_of = pulled_output(edge, slew_start - toward, 1.4 * nano, 0.6 * nano);
    Sampled on = pulled_output(edge, slew_start, 1.4 * nano, 0.6 * nano);
    Sampled past = pulled_output(edge, slew_start + toward, 1.4 * nano, 0.6 * nano);

    EdgeResult result;
    ASSERT_NO_THROW(result = turn_off(edge, short_of, 10, 0, 6 * nano)) << edge_name(edge);
    EXPECT_NEAR(result.transition, 0.6 * nano * std::log(4.0), sampling_tolerance) << edge_name(edge);
    std::string on_message = failure_of([&] { turn_off(edge, on, 10, 0, 6 * nano); });
    std::string past_message = failure_of([&] { turn_off(edge, past, 10, 0, 6 * nano); });
    report(edge_name(edge) + " output 1 mV short of the slew start passes; on it: " + on_message + "; 1 mV past: " +
           past_message);
    EXPECT_NE(on_message.find("not driven past the slew start"), std::string::npos) << on_message;
    EXPECT_NE(past_message.find("not driven past the slew start"), std::string::npos) << past_message;
  }

  // Refuse an output already at the far rail
  Sampled high = pulled_output(Edge::rise, 3.3, 1.4 * nano, 0.6 * nano);
  EXPECT_THROW(turn_off(Edge::rise, high, 10, 0, 6 * nano), MeasureError);
}

TEST(TurnOff, ReturnAcrossSlewEndThrows) {
  const double margin = 0.001;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    // Pull across 10% at 2.02 ns, across 20% and 80% at 2.04 and 2.16 ns; come back at 5 ns
    double slew_end = io.at_pct(80);
    Sampled short_bump = released_with_bump(edge, 5 * nano, slew_end + margin);
    Sampled past_bump = released_with_bump(edge, 5 * nano, slew_end - margin);

    EdgeResult result;
    ASSERT_NO_THROW(result = turn_off(edge, short_bump, 10, 0, 10 * nano)) << edge_name(edge);
    EXPECT_NEAR(result.delay, 2.02 * nano - input_half, 1e-18) << edge_name(edge);
    EXPECT_NEAR(result.transition, 0.12 * nano, 1e-18) << edge_name(edge);

    // Check the bump past the level passes in a window ending before it and fails in one that holds it
    EXPECT_NO_THROW(turn_off(edge, past_bump, 10, 0, 4.8 * nano)) << edge_name(edge);
    std::string message = failure_of([&] { turn_off(edge, past_bump, 10, 0, 10 * nano); });
    report(edge_name(edge) + " turn-off coming back 1 mV past the slew end: " + message);
    std::string level = edge == Edge::rise ? "slew end level 2.64 V" : "slew end level 0.66 V";
    EXPECT_NE(message.find(level), std::string::npos) << message;
  }
}

TEST(TurnOff, CrossingMissingOrOutsideWindowThrows) {
  for (Edge edge : {Edge::rise, Edge::fall}) {
    Sampled output = released_with_bump(edge, 8 * nano, 3.3);

    // Moved level at 2.02 ns, slew end at 2.16 ns
    std::string moved = failure_of([&] { turn_off(edge, output, 10, 0, 2.01 * nano); });
    std::string slew = failure_of([&] { turn_off(edge, output, 10, 0, 2.1 * nano); });
    EXPECT_NO_THROW(turn_off(edge, output, 10, 0, 2.17 * nano)) << edge_name(edge);
    report(edge_name(edge) + " turn-off past the window: " + moved + "; " + slew);
    EXPECT_NE(moved.find("output moved level crossing"), std::string::npos) << moved;
    EXPECT_NE(slew.find("output slew end crossing"), std::string::npos) << slew;

    // Refuse an input crossing after the stop or before the start
    std::string input = failure_of([&] { turn_off(edge, output, 10, 0, 0.9 * nano); });
    EXPECT_NE(input.find("input threshold crossing"), std::string::npos) << input;
    EXPECT_THROW(turn_off(edge, output, 10, 1.5 * nano, 10 * nano), MeasureError) << edge_name(edge);

    // Refuse a start before the output's first sample
    EXPECT_THROW(turn_off(edge, output, 10, -1 * nano, 10 * nano), MeasureError) << edge_name(edge);
  }

  // Refuse an output that never leaves its rail
  Sampled held{{0, 10 * nano}, {3.3, 3.3}};
  EXPECT_THROW(turn_off(Edge::fall, held, 10, 0, 10 * nano), MeasureError);

  // Refuse a pull that stalls at 1 V, short of the 0.66 V slew end
  Sampled stalled = pulled_output(Edge::fall, 3.3, 1.4 * nano, 0.6 * nano);
  for (double& value : stalled.value) value = 1 + value * (3.3 - 1) / 3.3;
  std::string message = failure_of([&] { turn_off(Edge::fall, stalled, 10, 0, 6 * nano); });
  report("turn-off stalling at 1 V: " + message);
  EXPECT_NE(message.find("output slew end"), std::string::npos) << message;
}

TEST(TurnOff, EmptyWindowThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  Sampled output = pulled_output(Edge::fall, 3.3, 1.4 * nano, 0.6 * nano);
  const std::vector<std::pair<double, double>> windows = {
      {0, 0}, {6 * nano, 2 * nano}, {0, nan}, {nan, 6 * nano}, {0, inf}, {-inf, 6 * nano}};
  for (const auto& [start, stop] : windows) {
    std::string message = failure_of([&] { turn_off(Edge::fall, output, 10, start, stop); });
    EXPECT_NE(message.find("is empty"), std::string::npos) << start << " to " << stop << ": " << message;
  }
  report("empty, inverted and non-finite turn-off windows refused: " + std::to_string(windows.size()) + " cases");
}

TEST(TurnOff, GarbledWaveformThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  Sampled input = input_step(Edge::rise);
  Sampled output = pulled_output(Edge::fall, 3.3, 1.4 * nano, 0.6 * nano);
  Sampled with_nan = output;
  with_nan.value[20000] = nan;
  const std::vector<std::pair<std::string, Sampled>> outputs = {
      {"empty", {{}, {}}},
      {"one sample", {{0}, {3.3}}},
      {"unequal lengths", {{0, 1 * nano, 6 * nano}, {3.3, 3.3}}},
      {"NaN value", with_nan},
  };
  for (const auto& [name, garbled] : outputs) {
    EXPECT_THROW(measure_turn_off(input.wave(), core, Edge::rise, garbled.wave(), io, Edge::fall, EdgeThresholds{},
                                  10, 0, 6 * nano),
                 MeasureError)
        << "output " << name;
  }

  // Refuse a garbled input as well
  const std::vector<std::pair<std::string, Sampled>> inputs = {
      {"empty", {{}, {}}},
      {"unequal lengths", {{0, 1 * nano, 1.001 * nano, 6 * nano}, {0, 0, 1.8}}},
  };
  for (const auto& [name, garbled] : inputs) {
    EXPECT_THROW(measure_turn_off(garbled.wave(), core, Edge::rise, output.wave(), io, Edge::fall, EdgeThresholds{},
                                  10, 0, 6 * nano),
                 MeasureError)
        << "input " << name;
  }
  report("garbled turn-off waveforms refused: " + std::to_string(outputs.size() + inputs.size()) + " cases");
}

TEST(TurnOff, EarlyReleaseMeasuredFromWindowStart) {
  // Release the output at 0.8 ns, before the input threshold, so the delay comes out negative
  const double t0 = 0.8 * nano;
  const double tau = 0.6 * nano;
  Sampled output = pulled_output(Edge::fall, 3.3, t0, tau);
  EdgeResult result = turn_off(Edge::fall, output, 10, 0, 6 * nano);
  double delay = t0 + tau * std::log(1 / 0.9) - input_half;
  report("turn-off released before the input: delay " + in_ns(result.delay) + " (expected " + in_ns(delay) + ")");
  EXPECT_LT(result.delay, 0);
  EXPECT_NEAR(result.delay, delay, sampling_tolerance);
  EXPECT_NEAR(result.transition, tau * std::log(4.0), sampling_tolerance);
}

TEST(TurnOff, DipThroughSlewStartBeforeTheEdgeIsSkipped) {
  // Dip a falling output to 2.5 V at 1.5 ns, back at 3.3 V by 1.6 ns, then fall for real from 2.0 to 2.2 ns
  for (Edge edge : {Edge::fall, Edge::rise}) {
    const std::vector<std::pair<double, double>> points = {{0, 3.3},           {1.4 * nano, 3.3}, {1.5 * nano, 2.5},
                                                           {1.6 * nano, 3.3}, {2 * nano, 3.3},   {2.2 * nano, 0},
                                                           {10 * nano, 0}};
    Sampled output;
    for (const auto& [time, value] : points) {
      output.time.push_back(time);
      output.value.push_back(edge == Edge::fall ? value : 3.3 - value);
    }
    EdgeResult result = turn_off(edge, output, 10, 0, 6 * nano);

    // the slew is the real edge's 20 to 80 percent, 0.6 of 0.2 ns
    report(std::string("turn-off ") + (edge == Edge::fall ? "fall" : "rise") + " with an early dip: transition " +
           in_ns(result.transition) + " (expected 0.12 ns)");
    EXPECT_NEAR(result.transition, 0.12 * nano, sampling_tolerance);
  }
}
