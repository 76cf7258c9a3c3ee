// Timed path through a pad
#pragma once

#include <string>
#include <vector>

#include "characterise/options.h"
#include "liberty/reader.h"

namespace vetrace::sta {

// Fixed by sta/timed_path.tcl, sta/timed_path.v and decks/timed_path.sp
constexpr const char* timed_path_script = "sta/timed_path.tcl";
constexpr const char* timed_path_deck = "decks/timed_path.sp";
constexpr const char* timed_path_marker = "timed_path: ";
constexpr const char* timed_path_buffer = "sky130_fd_sc_hd__buf_2";

// OpenSTA against the one ngspice run of the path, percent of the ngspice delay
constexpr double timed_path_limit_pct = 10;

// OpenSTA against the hand sum of the buffer's and the pad's arcs. Both read the same tables, so they differ
// by rounding alone; a swapped edge moves the light-load sum by about 3 percent.
constexpr double hand_limit_pct = 0.5;

// One section of the OpenSTA report: a board load and an edge of core_in
struct StaSection {
  std::string edge;            // rise or fall of core_in
  double board_load_pf = 0;
  double arrival_ns = 0;       // data arrival time at port pad
  double buffer_delay_ns = 0;  // stage delay of buffer/X
  double buffer_slew_ns = 0;   // slew at buffer/X
  double pad_delay_ns = 0;     // stage delay of gpiov2/PAD
  double pad_load_pf = 0;      // capacitance OpenSTA puts on gpiov2/PAD
  std::string pad_edge;        // ^ or v at port pad
  int line = 0;                // line of the section marker
};

// Reads every "timed_path: section EDGE LOAD" of a log up to "timed_path: done", each with its buffer/X and
// gpiov2/PAD stages and the first data arrival time. Throws std::runtime_error, with the line, on a line that
// holds Warning or Error, a line over 1000 characters, a garbled marker or stage, a section without its arrival,
// a first arrival that is not positive or comes before the gpiov2/PAD stage, two sections of one edge and load,
// and a missing done marker.
std::vector<StaSection> read_timed_path_report(const std::string& text);

// The section of one edge and board load; throws when the report lacks it
const StaSection& find_section(const std::vector<StaSection>& sections, const std::string& edge,
                               double board_load_pf);

// OpenSTA within timed_path_limit_pct of ngspice
bool within_timed_path_bound(double sta_ns, double spice_ns);

// OpenSTA within hand_limit_pct of the hand sum
bool within_hand_bound(double sta_ns, double hand_ns);

// The hand sum of one edge: the buffer's arc at the input transition into the written OUT capacitance, then
// the pad's data arc at the buffer's output slew into the board load plus the written PAD capacitance
struct HandSum {
  double out_capacitance_pf = 0;
  double buffer_delay_ns = 0;
  double buffer_slew_ns = 0;
  double total_load_pf = 0;
  double pad_delay_ns = 0;
  double path_ns = 0;
};

// Both arcs must be positive_unate, so that one edge runs through. `pad_when` selects the pad's data arc.
HandSum hand_path_delay(const liberty::Group& buffer_library, const liberty::Group& pad_library,
                        const std::string& pad_cell, const std::string& pad_when, bool rising,
                        double input_transition_ns, double board_load_pf);

// Refuses a pad whose PAD has other than one arc from OUT, since OpenSTA would time the worst of the modes
void require_one_data_arc(const liberty::Group& library, const std::string& pad_cell);

// Kit Liberty of sky130_fd_sc_hd at a pad corner: tt_tt_025C_1v80_3v30 takes tt_025C_1v80
std::string buffer_corner_of(const std::string& pad_corner);

// vetrace timed-path: OpenSTA and one ngspice run of the buffer and pad at the lightest and a heavy board load
int command_timed_path(const characterise::Options& options);

}  // namespace vetrace::sta
