// Pin capacitance and PAD release tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "characterise/pins.h"

using vetrace::characterise::Edge;
using vetrace::characterise::MeasureError;
using vetrace::characterise::PinEvent;
using vetrace::characterise::Rails;
using vetrace::characterise::RampCharge;
using vetrace::characterise::Release;
using vetrace::characterise::Waveform;
using vetrace::characterise::mean_capacitance;
using vetrace::characterise::measure_ramp;
using vetrace::characterise::measure_release;
using vetrace::characterise::release_allowance;
using vetrace::characterise::release_events;
using vetrace::characterise::release_hand;
using vetrace::characterise::release_limit;

namespace {

constexpr double nano = 1e-9;
constexpr double pico = 1e-12;

void report(const std::string& message) { std::cout << "[pins] " << message << std::endl; }

struct Sampled {
  std::vector<double> time;
  std::vector<double> value;
  Waveform wave() const { return {time, value}; }
};

const Rails io{0, 3.3};
const PinEvent pull_up{"PAD", "OE_N=1 OUT=0", Edge::rise, 2, 12};
const PinEvent pull_down{"PAD", "OE_N=1 OUT=0", Edge::fall, 12, 22};

// PAD moving from one level toward a rail with time constant tau after the step, sampled every 1 ps to 24 ns
Sampled pad_decay(double from, double to, double step_ns, double tau_ns) {
  Sampled out;
  for (int i = 0; i <= 24000; i++) {
    double t = i * 1e-3;
    double value = t < step_ns ? from : to + (from - to) * std::exp(-(t - step_ns) / tau_ns);
    out.time.push_back(t * nano);
    out.value.push_back(value);
  }
  return out;
}

// Source current of a linear capacitance under a ramp, in ngspice's sense (negative while it charges the pin)
Sampled ramp_current(double capacitance_pf, double swing, Edge edge, double start_ns, double ramp_ns) {
  double slope = (edge == Edge::rise ? swing : -swing) / (ramp_ns * nano);
  double current = -capacitance_pf * pico * slope;
  double end = start_ns + ramp_ns;
  return {{0, start_ns * nano, start_ns * nano + 1e-15, end * nano, end * nano + 1e-15, 30 * nano},
          {0, 0, current, current, 0, 0}};
}

}  // namespace

// Release limit

TEST(PinsRelease, HandCalculationOfLimit) {
  // ln(10) times 1 kOhm times 0.635 pF is 1.4621 ns
  double hand = release_hand(1000, 0.635);
  report("ln(10) R C at 1 kOhm and 0.635 pF: " + std::to_string(hand) + " ns");
  EXPECT_NEAR(hand, 1.46214, 1e-4);
  EXPECT_NEAR(release_limit(1000, 0.635), release_allowance * hand, 1e-12);
  EXPECT_THROW(release_hand(0, 0.635), MeasureError);
  EXPECT_THROW(release_hand(1000, 0), MeasureError);
  EXPECT_THROW(release_hand(1000, std::numeric_limits<double>::quiet_NaN()), MeasureError);
}

TEST(PinsRelease, RcDecayMatchesHandCalculation) {
  // A linear 0.635 pF through 1 kOhm settles in ln(10) R C both ways
  double tau = 0.635;
  Sampled up = pad_decay(0, 3.3, 2, tau);
  Sampled down = pad_decay(3.3, 0, 12, tau);
  Release rise = measure_release(up.wave(), io, pull_up, 1000, 0.635);
  Release fall = measure_release(down.wave(), io, pull_down, 1000, 0.635);
  report(rise.message);
  report(fall.message);
  EXPECT_TRUE(rise.pass);
  EXPECT_TRUE(fall.pass);
  EXPECT_NEAR(rise.settle, std::log(10.0) * tau, 0.002);
  EXPECT_NEAR(fall.settle, std::log(10.0) * tau, 0.002);
  EXPECT_NEAR(rise.settle / rise.hand, 1.0, 0.002);
}

TEST(PinsRelease, JustPastLimitFails) {
  // A time constant 1 percent over the allowance fails, 1 percent under passes
  double limit = release_limit(1000, 0.635);
  double slow_tau = limit / std::log(10.0) * 1.01;
  double fast_tau = limit / std::log(10.0) * 0.99;
  for (const PinEvent& event : {pull_up, pull_down}) {
    double from = event.edge == Edge::rise ? 0 : 3.3;
    double to = 3.3 - from;
    Release slow = measure_release(pad_decay(from, to, event.start, slow_tau).wave(), io, event, 1000, 0.635);
    Release fast = measure_release(pad_decay(from, to, event.start, fast_tau).wave(), io, event, 1000, 0.635);
    report("just past: " + slow.message);
    report("just under: " + fast.message);
    EXPECT_FALSE(slow.pass);
    EXPECT_TRUE(fast.pass);
  }
}

TEST(PinsRelease, JustUnderFloorFails) {
  // A release 1 percent faster than the floor fails, as a driver pulling the same way would make it
  double floor = vetrace::characterise::release_floor(1000, 0.635);
  double fast_tau = floor / std::log(10.0) * 0.99;
  double slow_tau = floor / std::log(10.0) * 1.01;
  Release fast = measure_release(pad_decay(0, 3.3, 2, fast_tau).wave(), io, pull_up, 1000, 0.635);
  Release slow = measure_release(pad_decay(0, 3.3, 2, slow_tau).wave(), io, pull_up, 1000, 0.635);
  report("just under the floor: " + fast.message);
  EXPECT_FALSE(fast.pass);
  EXPECT_TRUE(slow.pass);

  // a PAD already at the rail when the pull steps
  Release driven = measure_release(pad_decay(3.3, 3.3, 2, 0.5).wave(), io, pull_up, 1000, 0.635);
  report("driven: " + driven.message);
  EXPECT_FALSE(driven.pass);
}

TEST(PinsRelease, FactorOfTwoEitherWayFails) {
  // Half and twice the capacitance that the pull works against
  double tau = 0.635;
  Sampled half = pad_decay(3.3, 0, 12, tau / 2);
  Sampled twice = pad_decay(3.3, 0, 12, tau * 2);
  EXPECT_FALSE(measure_release(half.wave(), io, pull_down, 1000, 0.635).pass);
  EXPECT_FALSE(measure_release(twice.wave(), io, pull_down, 1000, 0.635).pass);
  report("half and twice ln(10) R C both fail");
}

TEST(PinsRelease, PadThatStopsShortFails) {
  // PAD held at 1.035 V, as signoff's weak pull left it, never settles
  Sampled stuck = pad_decay(0, 1.035, 2, 0.5);
  Release release = measure_release(stuck.wave(), io, pull_up, 1000, 0.635);
  report(release.message);
  EXPECT_FALSE(release.pass);
  EXPECT_NE(release.message.find("did not come within 10 percent"), std::string::npos);
  EXPECT_NE(release.message.find("1.035"), std::string::npos);
}

TEST(PinsRelease, PadLeavingTheBandFails) {
  // PAD settles, then a driver that is still on pulls it back at 8 ns
  Sampled wave = pad_decay(0, 3.3, 2, 0.5);
  for (size_t i = 0; i < wave.time.size(); i++) {
    if (wave.time[i] >= 8 * nano) wave.value[i] = 1.0;
  }
  Release release = measure_release(wave.wave(), io, pull_up, 1000, 0.635);
  report(release.message);
  EXPECT_FALSE(release.pass);
  EXPECT_NE(release.message.find("left the band"), std::string::npos);

  // the same step after the window's end does not count
  Sampled late = pad_decay(0, 3.3, 2, 0.5);
  for (size_t i = 0; i < late.time.size(); i++) {
    if (late.time[i] > 12.5 * nano) late.value[i] = 1.0;
  }
  EXPECT_TRUE(measure_release(late.wave(), io, pull_up, 1000, 0.635).pass);
}

TEST(PinsRelease, GarbledOrShortRunThrows) {
  Sampled wave = pad_decay(0, 3.3, 2, 0.5);
  wave.value[5000] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(measure_release(wave.wave(), io, pull_up, 1000, 0.635), MeasureError);

  // a run that stops inside the window
  Sampled short_run{{0, 5 * nano}, {0, 3.3}};
  EXPECT_THROW(measure_release(short_run.wave(), io, pull_up, 1000, 0.635), MeasureError);
  report("NaN sample and a run ending inside the window refused");
}

TEST(PinsRelease, EventsAlternateAndDoNotOverlap) {
  auto events = release_events();
  ASSERT_EQ(events.size(), 4u);
  for (size_t k = 0; k < events.size(); k++) {
    EXPECT_EQ(events[k].edge, k % 2 == 0 ? Edge::rise : Edge::fall);
    if (k > 0) {
      EXPECT_GE(events[k].start, events[k - 1].stop);
    }
  }
  report("four release steps, up then down, with OUT low then high");
}

// Ramp charge

TEST(PinsRamp, LinearCapacitanceBothEdges) {
  // 6 fF on a 1.8 V pin ramped over 20 to 80 percent in 10 ns
  Rails core{0, 1.8};
  double swing = 1.08;
  PinEvent rise{"OUT", "OE_N=0", Edge::rise, 2, 16};
  PinEvent fall{"OUT", "OE_N=0", Edge::fall, 2, 16};
  RampCharge up = measure_ramp(ramp_current(0.006, swing, Edge::rise, 2, 10).wave(), core, 20, 80, rise);
  RampCharge down = measure_ramp(ramp_current(0.004, swing, Edge::fall, 2, 10).wave(), core, 20, 80, fall);
  report("rise " + std::to_string(up.capacitance) + " pF, fall " + std::to_string(down.capacitance) + " pF");
  EXPECT_NEAR(up.capacitance, 0.006, 1e-9);
  EXPECT_NEAR(down.capacitance, 0.004, 1e-9);
}

TEST(PinsRamp, WrongSenseOrEmptySwingThrows) {
  // the current of a rising ramp read as a falling one gives a negative capacitance
  Rails core{0, 1.8};
  PinEvent fall{"OUT", "OE_N=0", Edge::fall, 2, 16};
  EXPECT_THROW(measure_ramp(ramp_current(0.006, 1.08, Edge::rise, 2, 10).wave(), core, 20, 80, fall), MeasureError);
  PinEvent rise{"OUT", "OE_N=0", Edge::rise, 2, 16};
  EXPECT_THROW(measure_ramp(ramp_current(0.006, 1.08, Edge::rise, 2, 10).wave(), core, 80, 20, rise), MeasureError);

  // a window past the run's end
  PinEvent late{"OUT", "OE_N=0", Edge::rise, 20, 40};
  EXPECT_THROW(measure_ramp(ramp_current(0.006, 1.08, Edge::rise, 2, 10).wave(), core, 20, 80, late), MeasureError);
  report("wrong sense, empty swing and a window past the run refused");
}

TEST(PinsRamp, MeanOfUnequalRampsInBothOrders) {
  std::vector<RampCharge> ramps = {{"OE_N", "OUT=0", Edge::rise, 0.004}, {"OE_N", "OUT=1", Edge::fall, 0.006},
                                   {"OUT", "OE_N=0", Edge::rise, 0.1}};
  std::vector<RampCharge> reversed(ramps.rbegin(), ramps.rend());
  EXPECT_NEAR(mean_capacitance(ramps, "OE_N"), 0.005, 1e-12);
  EXPECT_NEAR(mean_capacitance(reversed, "OE_N"), 0.005, 1e-12);
  EXPECT_THROW(mean_capacitance(ramps, "PAD"), MeasureError);
  report("mean of 4 and 6 fF is 5 fF in either order; a pin with no ramp refused");
}
