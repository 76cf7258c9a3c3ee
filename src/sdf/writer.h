// SDF of a written Liberty
#pragma once

#include <string>

#include "liberty/reader.h"
#include "pad/conditions.h"
#include "sdf/sdf.h"

namespace vetrace::sdf {

// Reference point and names of one SDF
struct WriteRequest {
  std::string cell;
  std::string instance;            // the pad's instance in sta/pad_ring.v and the playback testbench
  std::string design = "pad_ring";
  double transition_ns = 0.01;
  double external_load_pf = 5;     // board load on PAD, the PAD capacitance is added for index_2
  int decimals = 3;                // ns to 1 ps
};

// Instance name of a pad: the part after "__top_"
std::string instance_name(const std::string& cell);

// SDF of every PAD arc of `cell` in a written library at the reference point. A combinational arc gives
// (IOPATH pin PAD (rise) (fall)); the three_state_enable and three_state_disable arcs of one pin and COND share
// one six-value IOPATH, 01 and 10 empty, 0Z and 1Z from the disable arc's cell_rise and cell_fall, Z1 and Z0 from
// the enable arc's. A slot whose arc is not in the library stays empty. COND is the kit path's condition that
// holds in the arc's `when`, which must equal the arc's sdf_cond. An arc without sdf_cond whose `when` no kit path
// covers is left out and named in without_path. Throws std::runtime_error on anything missing, and on an arc
// without sdf_cond that a kit path covers.
File build_file(const liberty::Group& library, const WriteRequest& request, const pad::KitPaths& kit);

}  // namespace vetrace::sdf
