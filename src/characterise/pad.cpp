// Pads, corners and grids
#include "characterise/pad.h"

#include <cstdlib>
#include <stdexcept>

namespace vetrace::characterise {

namespace {

// Static enables of gpiov2 in its push-pull modes
std::vector<StaticPin> gpiov2_enables() {
  return {
      {"ENABLE_H", "enable_h", "vddio"},      {"HLD_H_N", "hld_h_n", "vddio"},
      {"ENABLE_VDDA_H", "enable_vdda_h", "vddio"}, {"ENABLE_INP_H", "enable_inp_h", "0"},
      {"ENABLE_VSWITCH_H", "enable_vswitch_h", "0"}, {"ENABLE_VDDIO", "enable_vddio", "vccd"},
      {"INP_DIS", "inp_dis", "0"},            {"HLD_OVR", "hld_ovr", "0"},
      {"IB_MODE_SEL", "ib_mode_sel", "0"},    {"VTRIP_SEL", "vtrip_sel", "0"},
      {"ANALOG_EN", "analog_en", "0"},        {"ANALOG_POL", "analog_pol", "0"},
      {"ANALOG_SEL", "analog_sel", "0"},
  };
}

Mode push_pull(bool slow) {
  Mode mode;
  mode.name = slow ? "push_pull_slow" : "push_pull";
  mode.pins = {{"DM[2]", "dm_2", "vccd"}, {"DM[1]", "dm_1", "vccd"}, {"DM[0]", "dm_0", "0"},
               {"SLOW", "slow", slow ? "vccd" : "0"}};
  mode.switch_when = std::string("DM[2] & DM[1] & !DM[0] & ") + (slow ? "SLOW" : "!SLOW") +
                     " & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO"
                     " & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
  mode.switch_sdf_cond = std::string("DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b") + (slow ? "1" : "0");
  mode.when = "!OE_N & " + mode.switch_when;
  mode.sdf_cond = "OE_N==1'b0 & " + mode.switch_sdf_cond;

  // A full-grid run with SLOW = 1 and no extra time had PAD still short of 80 percent at the window's end
  // from 10 to 90 pF, 26 of 68 grid points of the data arc.
  mode.extra_window_ns = slow ? 40 : 0;
  return mode;
}

}  // namespace

Pad find_pad(const std::string& cell) {
  if (cell != "sky130_fd_io__top_gpiov2") throw std::runtime_error("no description of pad " + cell);
  Pad pad;
  pad.cell = cell;

  // ESD clamp on IN_H that no model bin covers
  pad.substitutions.push_back({"sky130_fd_io__signal_5_sym_hv_local_5term", "XI1", "sky130_fd_pr__esd_nfet_g5v0d10v5",
                               "sky130_fd_pr__nfet_g5v0d10v5",
                               "no bin of sky130_fd_pr__esd_nfet_g5v0d10v5 covers W = 5.4 um, L = 0.6 um"});
  pad.enables = gpiov2_enables();
  pad.modes = {push_pull(false), push_pull(true)};
  return pad;
}

Corner find_corner(const std::string& name) {
  if (name == "tt_tt_025C_1v80_3v30") return {name, "tt", 1.80, 1.80, 3.30, 3.30, 3.30, 25};
  if (name == "ss_ss_100C_1v60_3v00") return {name, "ss", 1.60, 1.60, 3.00, 3.00, 3.00, 100};
  if (name == "ff_ff_n40C_1v95_5v50") return {name, "ff", 1.95, 1.95, 5.50, 5.50, 5.50, -40};
  throw std::runtime_error("unknown corner " + name);
}

Grid find_grid(const std::string& name) {
  // index_1 spans the kit's input transitions; index_2 is dense below 15 pF where the slew bends
  if (name == "ci") return {{0.01, 0.75, 1.5}, {0.9, 1.2, 2.5, 5.0, 10.0, 15.0, 22.0, 32.0, 45.0}};
  if (name == "full") {
    return {{0.01, 0.5, 1.0, 1.5},
            {0.9, 1.2, 2.5, 5.0, 10.0, 15.0, 22.0, 32.0, 45.0, 65.0, 90.0, 130.0, 190.0, 270.0, 380.0, 551.117}};
  }
  throw std::runtime_error("unknown grid " + name);
}

double level_volts(const Corner& corner, const std::string& level) {
  if (level == "vccd") return corner.vccd;
  if (level == "vcchib") return corner.vcchib;
  if (level == "vddio") return corner.vddio;
  if (level == "0") return 0;
  throw std::runtime_error("unknown level " + level);
}

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return root;
}

std::string kit_spice_path() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"; }

std::string kit_liberty_path(const std::string& cell, const std::string& corner) {
  return pdk_root() + "/sky130A/libs.ref/sky130_fd_io/lib/" + cell + "_" + corner + ".lib";
}

std::string models_path() { return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

}  // namespace vetrace::characterise
