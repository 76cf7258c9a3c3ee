// libngspice session test
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include <unistd.h>

#include "characterise/deck.h"
#include "files/files.h"
#include "characterise/measure.h"
#include "spice/session.h"

using vetrace::characterise::Edge;
using vetrace::characterise::EdgeResult;
using vetrace::characterise::EdgeThresholds;
using vetrace::characterise::Rails;
using vetrace::characterise::Waveform;
using vetrace::characterise::measure_edge;
using vetrace::files::read_text;
using vetrace::characterise::split_lines;
using vetrace::spice::Session;
using vetrace::spice::SpiceError;
using vetrace::spice::Vectors;

namespace fs = std::filesystem;

namespace {

void report(const std::string& message) { std::cout << "[session] " << message << std::endl; }

EdgeResult rc_edge(const Vectors& vectors) {
  Waveform in{vectors.at("time"), vectors.at("v(in)")};
  Waveform out{vectors.at("time"), vectors.at("v(out)")};
  return measure_edge(in, Rails{0, 1}, Edge::rise, out, Rails{0, 1}, Edge::rise, EdgeThresholds{}, 0,
                      vectors.at("time").back());
}

}  // namespace

// libngspice keeps global state, so this file holds the only test that opens a session
TEST(SpiceSession, RcDelayAlterAndBadCommand) {
  fs::path log = fs::temp_directory_path() / ("vetrace_session_" + std::to_string(::getpid()) + ".log");
  Session session(log.string(), false);
  session.load(split_lines(read_text(std::string(VETRACE_TEST_DIR) + "/cases/session_rc.sp")));

  // Run 1k into 1p: the 50% delay is R C ln 2
  const double rc = 1e3 * 1e-12;
  EdgeResult first = rc_edge(session.run("tran 10p 4n", {"time", "v(in)", "v(out)"}));
  report("RC delay " + std::to_string(first.delay * 1e9) + " ns, expected " + std::to_string(rc * std::log(2.0) * 1e9) +
         " ns");
  EXPECT_NEAR(first.delay, rc * std::log(2.0), 0.02 * rc * std::log(2.0));
  EXPECT_NEAR(first.transition, rc * std::log(4.0), 0.02 * rc * std::log(4.0));

  // Alter c1 in the same session; run to 6 ns so the slower edge passes 80%
  session.command("alter c1 = 2e-12");
  EdgeResult second = rc_edge(session.run("tran 10p 6n", {"time", "v(in)", "v(out)"}));
  report("after alter c1 = 2e-12: delay " + std::to_string(second.delay * 1e9) + " ns, " +
         std::to_string(second.delay / first.delay) + " times the first");
  EXPECT_NEAR(second.delay, 2 * first.delay, 0.02 * 2 * first.delay);
  EXPECT_NEAR(second.transition, 2 * first.transition, 0.02 * 2 * first.transition);
  EXPECT_EQ(session.runs(), 2);

  // Find no background thread after foreground runs
  EXPECT_FALSE(session.background_running());

  // Refuse a command ngspice does not know
  EXPECT_THROW(session.command("bogus_command_xyz"), SpiceError);
  report("bogus_command_xyz tried");

  // Refuse an alter of a device the deck does not hold
  EXPECT_THROW(session.command("alter cnokit = 1e-12"), SpiceError);
  report("alter of a missing device tried");

  // Keep the log of a failed run for the reader
  if (HasFailure()) {
    report("session log kept: " + log.string());
  } else {
    fs::remove(log);
  }
}
