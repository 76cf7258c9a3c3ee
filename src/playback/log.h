// Playback log and edge check
#pragma once

#include <array>
#include <string>
#include <vector>

namespace vetrace::playback {

// One change the testbench prints between "playback start" and "playback end"
struct LogChange {
  enum class Kind { input, pad };
  Kind kind = Kind::input;
  double time_ns = 0;
  char oe_n = '0', out = '0';  // input lines, after the change
  char pad = 'z';              // PAD lines: 0, 1, z or x
  int line = 0;
};

struct PlaybackLog {
  std::string mode;  // "DM=110 SLOW=0"
  double start_ns = 0;
  char start_oe_n = '1', start_out = '0', start_pad = 'z';
  std::vector<LogChange> changes;
  double end_ns = 0;
  char end_pad = 'z';
};

// Reads vvp's output of the testbench. Every line must be the testbench's or vvp's $finish notice; a garbled line,
// an SDF message, a line before "playback start" other than the mode, or a missing start or end throws
// PlaybackError naming the line.
PlaybackLog parse_log(const std::string& text, const std::string& source_name);

// The order the testbench drives, as edge names
constexpr std::array<const char*, 6> driven_edges = {"Z0", "01", "1Z", "Z1", "10", "0Z"};

// One input change with the PAD change it caused
struct EdgeResult {
  std::string stimulus;  // "OE_N 1->0 with OUT 0"
  std::string expected;  // edge the stimulus should give, "Z0"
  std::string played;    // edge named from the PAD values, blank when PAD did not move or went x
  double input_ns = 0;
  double pad_ns = 0;
  double delay_ns = 0;     // played back
  double measured_ns = 0;  // from the measured Liberty at the SDF's reference point
  bool pass = false;
  std::string message;  // "Z0 6.666 ns, measured 6.666 ns, pass"
};

struct Judgement {
  std::vector<EdgeResult> edges;
  std::vector<std::string> problems;  // extra PAD changes, x on PAD, a stimulus out of order
  bool pass() const;
};

// Whether a played-back delay equals the measured one rounded to the SDF's resolution, that is whether they differ
// by less than half a step
bool delay_matches(double played_ns, double measured_ns, double resolution_ns);

// Pairs each input change with the next PAD change and compares each delay with `measured`, indexed by sdf::Slot.
// A missing edge, an extra PAD change, x on PAD or a wrong transition fails.
Judgement judge_log(const PlaybackLog& log, const std::array<double, 6>& measured, double resolution_ns);

}  // namespace vetrace::playback
