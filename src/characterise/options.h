// Command-line options and setup
#pragma once

#include <string>

#include "characterise/characterise.h"

namespace vetrace::characterise {

// Options shared by the commands of vetrace
struct Options {
  std::string command = "characterise";
  std::string pad = "sky130_fd_io__top_gpiov2";
  std::string corner = "tt_tt_025C_1v80_3v30";
  std::string mode = "push_pull";
  std::string grid = "ci";
  int workers = 2;
  int worker = -1;
  double pad_capacitance = -1;
  double limit = 25;
  int stimuli = 4;
  bool grid_given = false;
  std::string library;
  std::string released;
  std::string measured;
  std::string pending = "signoff/pending";
  std::string arc;
  std::string arcs = "data,enable,disable";
  std::string table = "all";
  double transition = -1;
  double load = -1;
};

// Prepared netlist of a pad
std::string netlist_path(const std::string& pad);

// Released Liberty of a pad and corner, or --library
std::string library_path_of(const Options& options);

// Measured Liberty of a pad and corner, every arc measured whether released or not
std::string measured_library_path(const std::string& pad, const std::string& corner);

// Pad, corner, mode, grid, thresholds and pulls of one run, read from the kit header
Setup make_setup(const Options& options);

}  // namespace vetrace::characterise
