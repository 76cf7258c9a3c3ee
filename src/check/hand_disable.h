// Hand disable check
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "sdf/sdf.h"

namespace vetrace::check {

// Thrown when the check cannot run or its output cannot be trusted; never a pass
struct HandError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Fixed by decks/check/disable_by_hand.sp
constexpr const char* hand_deck = "decks/check/disable_by_hand.sp";
constexpr const char* hand_models_file = "disable_by_hand_models.sp";
constexpr const char* hand_cell = "sky130_fd_io__top_gpiov2";
constexpr const char* hand_corner = "tt_tt_025C_1v80_3v30";
constexpr double hand_transition_ns = 0.01;

// Results of one deck run, levels in V and times in ns
struct HandMeasurements {
  double level_1z = 0, delay_1z = 0, transition_1z = 0;
  double level_0z = 0, delay_0z = 0, transition_0z = 0;
};

// .meas names the output must hold, each once
const std::vector<std::string>& hand_measurement_names();

// Reads ngspice's batch output; a missing, failed, repeated or garbled measurement throws HandError
HandMeasurements parse_hand_output(const std::string& text, const std::string& source_name);

struct HandRow {
  std::string slot;   // "0Z delay"
  std::string table;  // "cell_rise"
  double hand_ns = 0, written_ns = 0, error_pct = 0;
  bool pass = false;
};

struct HandResult {
  double transition_ns = hand_transition_ns;
  std::vector<HandRow> rows;
  bool pass() const;
};

// Bound of each row, as in the between-point check
constexpr double hand_bound_pct = 5;
constexpr double hand_bound_ns = 0.002;

// Written values of the PAD three_state_disable arc at the hand point, in the order of the rows
struct WrittenDisable {
  double cell_rise = 0, rise_transition = 0, cell_fall = 0, fall_transition = 0;
};

// Looks the disable tables of `cell` up at `transition_ns`; throws HandError if the arc or a table is
// missing, not 1-D in input transition, or the library's header differs from what the deck assumes
WrittenDisable written_disable(const liberty::Group& library, const std::string& cell, double transition_ns);

HandResult compare_hand_disable(const HandMeasurements& hand, const WrittenDisable& written,
                                double transition_ns = hand_transition_ns);

// Judges one row within 5 percent or 2 ps of the hand figure
void judge_hand_row(HandRow& row);

// Adds the SDF's 0Z and 1Z slots of the one six-value OE_N entry of `cell` as two more rows. Throws HandError when
// the SDF's reference transition is not the hand point's, or the entry or a slot is missing.
void append_sdf_slots(HandResult& result, const HandMeasurements& hand, const sdf::File& file,
                      const std::string& cell);

// Prints each row as it is judged and returns whether all pass
bool print_hand_rows(const HandResult& result, std::ostream& out);

void write_hand_tsv(const HandResult& result, const std::string& path);

// Copies the deck into run_folder, writes the models file beside it, runs `ngspice -b` there and parses its log.
// Throws HandError when ngspice is missing, fails or leaves a measurement out.
HandMeasurements run_hand_deck(const std::string& project_root, const std::string& cell,
                               const std::string& run_folder);

// Whole check: 0 when all rows pass, 1 when one misses; throws HandError on anything that cannot run. With an
// SDF path the SDF's 0Z and 1Z slots are judged too.
int run_hand_disable(const std::string& project_root, const std::string& library_path, const std::string& cell,
                     const std::string& run_folder, const std::string& sdf_path = "");

}  // namespace vetrace::check
