/* Two pads in one library, cut down from the written gpiov2 library and the kit's xres4v2 pins, for the synth tests */
library (two_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  bus_naming_style : "%s[%d]";
  type (sky130_fd_io__top_gpiov2_DM_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (sky130_fd_io__top_gpiov2) {
    pad_cell : true;
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pin (OUT) {
      direction : input;
    }
    pin (OE_N) {
      direction : input;
    }
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_DM_bus;
      direction : input;
      pin ("DM[2]") {
        direction : input;
      }
      pin ("DM[1]") {
        direction : input;
      }
      pin ("DM[0]") {
        direction : input;
      }
    }
    pin (IN) {
      direction : output;
    }
    pin (PAD) {
      direction : inout;
      is_pad : true;
      function : "OUT";
      three_state : "OE_N";
    }
  }
  cell (sky130_fd_io__top_xres4v2) {
    pad_cell : true;
    pg_pin (VSSIO) {
      voltage_name : VSSIO;
      pg_type : primary_ground;
    }
    pin (ENABLE_H) {
      direction : input;
    }
    pin (XRES_H_N) {
      direction : output;
    }
    pin (PAD) {
      direction : inout;
      is_pad : true;
    }
  }
}
