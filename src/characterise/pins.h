// Pin capacitance and PAD release
#pragma once

#include <string>
#include <vector>

#include "characterise/measure.h"

namespace vetrace::characterise {

// Charge over swing of one ramp of a pin's source
struct RampCharge {
  std::string pin;
  std::string state;   // the other pins during the ramp
  Edge edge = Edge::rise;
  double capacitance = 0;  // pF
};

// PAD pulled from one rail to the other with the driver off
struct Release {
  std::string state;
  Edge toward = Edge::rise;   // rise: pulled to VDDIO
  double resistance = 0;      // ohm
  double settle = 0;          // ns from the pull's step to PAD within 10 percent of the rail
  double hand = 0;            // ns, ln(10) R C for the measured PAD capacitance
  double floor = 0;           // ns
  double limit = 0;           // ns
  bool pass = false;
  std::string message;
};

// One ramp or one pull step on the time line of a pin run
struct PinEvent {
  std::string pin;
  std::string state;
  Edge edge = Edge::rise;
  double start = 0;   // ns
  double stop = 0;    // ns, end of its window
};

// Factor either way on ln(10) R C. PAD's capacitance varies over the swing (the tt AC runs across
// 20 to 80 percent gave 0.87 to 1.44 times charge over swing), and a factor of 2 must fail.
constexpr double release_allowance = 1.5;

// Pull steps and ramps in a fixed order, with the source waveforms that make them
std::vector<PinEvent> release_events();
std::vector<PinEvent> out_ramp_events();
std::vector<PinEvent> oe_n_ramp_events();
double events_stop(const std::vector<PinEvent>& events);

// Times at which OUT moves from low to high between the windows, in ns
constexpr double release_out_high_at = 22;
constexpr double oe_n_out_high_at = 35;

// Length of a pin ramp and of a pull step, in ns
constexpr double pin_ramp_ns = 10;
constexpr double pull_step_ns = 0.01;

// PWL vector of a source that makes the events between two levels, ngspice's alter syntax
std::string event_vector(const std::vector<PinEvent>& events, double low, double high, double edge_ns);

// PWL vector of a source that steps from low to high once
std::string step_vector(double at_ns, double low, double high);

// Bounds on the settling time of a release, in ns
double release_hand(double resistance_ohm, double capacitance_pf);
double release_floor(double resistance_ohm, double capacitance_pf);
double release_limit(double resistance_ohm, double capacitance_pf);

// Settling of PAD after a pull step; fails outside the bounds, or when PAD never settles or leaves the band
Release measure_release(const Waveform& pad, const Rails& io, const PinEvent& event, double resistance_ohm,
                        double capacitance_pf);

// Charge over swing of one ramp, the current taken into the pin as positive
RampCharge measure_ramp(const Waveform& source_current, const Rails& rails, double lower_pct, double upper_pct,
                        const PinEvent& event);

// Mean of the ramps of one pin
double mean_capacitance(const std::vector<RampCharge>& ramps, const std::string& pin);

}  // namespace vetrace::characterise
