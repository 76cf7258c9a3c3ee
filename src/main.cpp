// Vetrace command line
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "commands/characterise.h"
#include "commands/bench.h"
#include "characterise/deck.h"
#include "characterise/options.h"
#include "commands/check.h"
#include "check/sdf_gate.h"
#include "findings/cases.h"
#include "playback/playback.h"
#include "commands/report.h"
#include "commands/sdf.h"
#include "commands/read_sta.h"
#include "sta/timed_path.h"
#include "synth/pads.h"
#include "commands/specify.h"
#include "commands/kit.h"

using namespace vetrace;
using characterise::Options;

namespace {

const char* usage = R"(usage: vetrace COMMAND [options]

  characterise   netlist, pin capacitance and float check, data, enable and disable arcs of one mode,
                 every measured arc in build/measured, the arc types that pass the kit-median gate in
                 build/lib (default job)
  library        the same for every mode of the pad on the full grid, in build/library
  netlist        write build/netlist/PAD.sp from the kit's SPICE
  report         kit-median gate of the measured Liberty against the kit's, whole and per timing_type, and
                 the release of the types that pass; then the per-state comparison of the measured arcs with the
                 kit's Verilog and Liberty at the SDF reference point, the rules, and the error histogram
  rules          the rule cases of a folder against their expected findings (vetrace rules [FOLDER]
                 [--pending FILE], default tests/cases/rules and signoff/pending)
  direct         re-simulate one table of the written Liberty at one point and compare
  check-disable  re-simulate every disable table on and off the grid, with the hand-calculated RC
  disable-study  the turn-off delay to each share of the PAD swing, with the measured PAD capacitance and with
                 the kit's, against the kit's disable table (--transition NS, default 0.01)
  sdf            the SDF of the measured and of the released library at the reference point (--transition NS,
                 default 0.01, --load PF on the board, default 5), in build/sdf (characterise writes them too)
  check-sdf      every value of both SDF files against one session's direct runs at their reference point, each
                 in the mode of its own COND (--measured PATH and --library PATH name the two libraries)
  read-sta       the measured and the released library with its SDF in OpenSTA (sta/read_all.tcl), no warning
  timed-path     a sky130_fd_sc_hd buffer driving OUT and a board load on PAD, in OpenSTA with the released
                 library (sta/timed_path.tcl) against one ngspice run (decks/timed_path.sp), within 10 percent
  synth          every written Liberty mapped in Yosys by synth/pads.ys (--library PATH for one), no warning
  cut            the pad's module of the kit's Verilog into build/playback/PAD.v, for Icarus
  playback       the measured SDF on that cut in Icarus, every mode's enable, disable and data edges against
                 the measured library
  bench          one session against a fresh ngspice process per stimulus
  bench-solvers  ngspice's default solver against KLU, two sessions each, on the first stimuli of one arc
                 (--arc, default data)
  specify        paths, timing checks, per-state delays and structural findings of Verilog specify blocks
                 (vetrace specify [FILE...] [-D NAME[=BODY]] [-I DIR] [--output DIR] [--counts] [--repeat N]; with no FILE,
                 the kit's sky130_fd_io.v with USE_POWER_PINS defined)
  kit            every top-level cell of the kit's sky130_fd_io views, the pads that qualify for the gpiov2
                 method in release order and their port maps, in doc/pads.rst (vetrace kit [--check] [--kit DIR]
                 [--output FILE] [--in-hand CELL]; --check writes nothing and fails when the page is stale)
  worker         one worker of characterise (started by characterise)

options:
  --pad NAME       default sky130_fd_io__top_gpiov2
  --corner NAME    default tt_tt_025C_1v80_3v30
  --mode NAME      default push_pull
  --grid NAME      ci (default) or full
  --workers N      default 2
  --arcs LIST      arcs to characterise, default data,enable,disable
  --limit PCT      kit-median limit of characterise, library and report, default 25
  --library PATH   Liberty for direct (default build/lib/CORNER/PAD.lib, the released arcs), check-disable and
                   report (default build/measured/CORNER/PAD.lib, every measured arc)
  --released PATH  report: the released Liberty whose arc types are checked, default build/lib/CORNER/PAD.lib
                   when --library is not given
  --measured PATH  check-sdf: the measured Liberty whose SDF is checked, default build/measured/CORNER/PAD.lib.
                   The released one is --library, default build/lib/CORNER/PAD.lib
  --pending PATH   report: the pending list that names each arc type left out, default signoff/pending
  --arc NAME       direct: data, enable or disable
  --table NAME     direct: cell_rise, rise_transition, cell_fall, fall_transition or all
  --transition NS  direct: index_1 point; sdf: the reference transition; report: must equal the SDF's
  --load PF        direct: index_2 point, total PAD capacitance (not for disable); sdf: the board load of the
                   reference point; report: must equal the SDF's board load
)";

// Finite number of an option, above `least` or at it when `least_allowed`
double number_option(const std::string& key, const std::string& value, double least, bool least_allowed) {
  char* end = nullptr;
  errno = 0;
  double number = std::strtod(value.c_str(), &end);
  if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
    throw std::runtime_error(key + " needs a number, not \"" + value + "\"");
  if (number < least || (number == least && !least_allowed))
    throw std::runtime_error(key + " " + value + " must be " + (least_allowed ? "at least " : "more than ") +
                             characterise::format_number(least));
  return number;
}

// Whole count of an option, 0 or more
int count_option(const std::string& key, const std::string& value) {
  if (value.empty() || value.size() > 9 || value.find_first_not_of("0123456789") != std::string::npos)
    throw std::runtime_error(key + " needs a whole number, not \"" + value + "\"");
  return std::stoi(value);
}

Options parse_options(int argc, char** argv) {
  Options options;
  int first = 1;
  if (argc > 1 && argv[1][0] != '-') {
    options.command = argv[1];
    first = 2;
  }
  for (int i = first; i < argc; i++) {
    std::string key = argv[i];
    if (key == "-h" || key == "--help") {
      std::cout << usage;
      std::exit(0);
    }
    if (i + 1 >= argc) throw std::runtime_error("option " + key + " needs a value");
    std::string value = argv[++i];
    if (key == "--pad") options.pad = value;
    else if (key == "--corner") options.corner = value;
    else if (key == "--mode") options.mode = value;
    else if (key == "--grid") {
      options.grid = value;
      options.grid_given = true;
    }
    else if (key == "--library") options.library = value;
    else if (key == "--released") options.released = value;
    else if (key == "--measured") options.measured = value;
    else if (key == "--pending") options.pending = value;
    else if (key == "--arc") options.arc = value;
    else if (key == "--arcs") options.arcs = value;
    else if (key == "--table") options.table = value;
    else if (key == "--transition") options.transition = number_option(key, value, 0, false);
    else if (key == "--load") options.load = number_option(key, value, 0, true);
    else if (key == "--workers") options.workers = count_option(key, value);
    else if (key == "--worker") options.worker = count_option(key, value);
    else if (key == "--pad-capacitance") options.pad_capacitance = number_option(key, value, 0, false);
    else if (key == "--limit") options.limit = number_option(key, value, 0, false);
    else if (key == "--stimuli") options.stimuli = count_option(key, value);
    else throw std::runtime_error("unknown option " + key);
  }
  if (options.workers < 1) throw std::runtime_error("--workers must be at least 1");
  return options;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc > 1 && std::string(argv[1]) == "specify")
    return verilog::run_specify(std::vector<std::string>(argv + 2, argv + argc), std::cout, std::cerr);
  if (argc > 1 && std::string(argv[1]) == "kit")
    return pad::run_kit(std::vector<std::string>(argv + 2, argv + argc), std::cout, std::cerr);
  if (argc > 1 && std::string(argv[1]) == "rules")
    return findings::command_rules(std::vector<std::string>(argv + 2, argv + argc), std::cout, std::cerr);
  try {
    Options options = parse_options(argc, argv);
    if (options.command == "netlist") return characterise::command_netlist(options);
    if (options.command == "characterise") return characterise::command_characterise(options);
    if (options.command == "library") return characterise::command_library(options);
    if (options.command == "direct") return check::command_direct(options);
    if (options.command == "check-disable") return check::command_check_disable(options);
    if (options.command == "disable-study") return check::command_disable_study(options);
    if (options.command == "worker") return characterise::command_worker(options);
    if (options.command == "report") return report::command_report(options);
    if (options.command == "bench") return characterise::command_bench(options);
    if (options.command == "bench-solvers") return characterise::command_bench_solvers(options);
    if (options.command == "sdf") return sdf::command_sdf(options);
    if (options.command == "check-sdf") return check::command_check_sdf(options);
    if (options.command == "read-sta") return sta::command_read_sta(options);
    if (options.command == "timed-path") return sta::command_timed_path(options);
    if (options.command == "synth") return synth::command_synth(options);
    if (options.command == "cut") {
      playback::cut(playback::default_setup(options.pad, options.corner), std::cout);
      return 0;
    }
    if (options.command == "playback") {
      auto setup = playback::default_setup(options.pad, options.corner);
      setup.cut = false;
      return playback::run_playback(setup, std::cout);
    }
    std::cerr << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "vetrace: " << error.what() << "\n";
    return 2;
  }
}