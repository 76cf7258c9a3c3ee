// libngspice deck error test
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <string>

#include <unistd.h>

#include "characterise/deck.h"
#include "files/files.h"
#include "spice/session.h"

using vetrace::files::read_text;
using vetrace::characterise::split_lines;
using vetrace::spice::Session;
using vetrace::spice::SpiceError;

namespace fs = std::filesystem;

// libngspice keeps global state, so this file holds one test that opens a session
TEST(SpiceSessionError, MissingSubcircuitThrows) {
  fs::path log = fs::temp_directory_path() / ("vetrace_session_error_" + std::to_string(::getpid()) + ".log");
  Session session(log.string(), false);
  auto deck = split_lines(read_text(std::string(VETRACE_TEST_DIR) + "/cases/session_missing_subckt.sp"));
  try {
    session.load(deck);
    FAIL() << "a deck with an undefined subcircuit loaded";
  } catch (const SpiceError& error) {
    std::cout << "[session] missing subcircuit: " << error.what() << std::endl;
  }
  fs::remove(log);
}
