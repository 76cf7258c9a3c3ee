/* Written by vetrace characterise from its own ngspice runs: sky130_fd_io__top_gpiov2, corner tt_tt_025C_1v80_3v30, modes push_pull, grid ci, the arc types that pass the kit-median gate */
/* Description: pads/sky130_fd_io__top_gpiov2.toml */
library (sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  bus_naming_style : "%s[%d]";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VCCD, 1.8);
  voltage_map (VCCHIB, 1.8);
  voltage_map (VDDA, 3.3);
  voltage_map (VDDIO, 3.3);
  voltage_map (VDDIO_Q, 3.3);
  voltage_map (VSWITCH, 3.3);
  voltage_map (VSSA, 0);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  operating_conditions (tt_tt_025C_1v80_3v30) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_tt_025C_1v80_3v30;
  lu_table_template (vetrace_delay_3x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.75, 1.5");
    index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
  }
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
    dont_use : true;
    dont_touch : true;
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VCCHIB) {
      voltage_name : VCCHIB;
      pg_type : primary_power;
    }
    pg_pin (VDDA) {
      voltage_name : VDDA;
      pg_type : primary_power;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VDDIO_Q) {
      voltage_name : VDDIO_Q;
      pg_type : primary_power;
    }
    pg_pin (VSWITCH) {
      voltage_name : VSWITCH;
      pg_type : primary_power;
    }
    pg_pin (VSSA) {
      voltage_name : VSSA;
      pg_type : primary_ground;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO) {
      voltage_name : VSSIO;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO_Q) {
      voltage_name : VSSIO_Q;
      pg_type : primary_ground;
    }
    pin (AMUXBUS_A) {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
    }
    pin (AMUXBUS_B) {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
    }
    pin (ANALOG_EN) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (ANALOG_POL) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (ANALOG_SEL) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_DM_bus;
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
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
    pin (ENABLE_H) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (ENABLE_INP_H) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (ENABLE_VDDA_H) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (ENABLE_VDDIO) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (ENABLE_VSWITCH_H) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (HLD_H_N) {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (HLD_OVR) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (IB_MODE_SEL) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (IN) {
      direction : output;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
    }
    pin (IN_H) {
      direction : output;
      related_power_pin : VDDIO_Q;
      related_ground_pin : VSSD;
    }
    pin (INP_DIS) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (OE_N) {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.00960511;
      max_transition : 1.5;
    }
    pin (OUT) {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0122183;
      max_transition : 1.5;
    }
    pin (PAD_A_ESD_0_H) {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (PAD_A_ESD_1_H) {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (PAD_A_NOESD_H) {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (SLOW) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (TIE_HI_ESD) {
      direction : output;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (TIE_LO_ESD) {
      direction : output;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin (VTRIP_SEL) {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
    pin (PAD) {
      direction : inout;
      is_pad : true;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      function : "OUT";
      three_state : "OE_N";
      capacitance : 0.634681;
      max_capacitance : 45;
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0";
        cell_rise (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "1.78702, 1.90231, 2.03719, 2.44227, 2.76429, 3.17873, 3.52803, 3.99061, 4.63873, 5.4752", \
            "1.9706, 2.08537, 2.22091, 2.62571, 2.94726, 3.35648, 3.7016, 4.16591, 4.81678, 5.66558", \
            "2.03813, 2.15438, 2.29333, 2.69817, 3.01543, 3.42517, 3.78531, 4.24018, 4.91087, 5.71107" \
          );
        }
        rise_transition (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "0.588917, 0.673646, 0.722285, 0.845056, 0.898103, 1.19976, 1.60935, 2.23907, 3.16887, 4.38254", \
            "0.588773, 0.673187, 0.722236, 0.844582, 0.898501, 1.19998, 1.60928, 2.24016, 3.17475, 4.40157", \
            "0.587592, 0.671531, 0.722312, 0.844372, 0.899226, 1.20028, 1.60788, 2.23167, 3.17202, 4.40152" \
          );
        }
        cell_fall (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "1.82421, 1.95109, 2.09369, 2.45884, 2.80097, 3.35815, 3.89274, 4.59298, 5.33191, 6.03436", \
            "2.15708, 2.28274, 2.42563, 2.7927, 3.13512, 3.69193, 4.2244, 4.90193, 5.68248, 6.37191", \
            "2.36473, 2.48965, 2.63352, 2.99137, 3.33346, 3.90433, 4.43437, 5.14411, 5.88242, 6.59971" \
          );
        }
        fall_transition (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "0.513513, 0.628997, 0.673555, 0.778367, 0.952333, 1.58682, 2.20159, 2.69528, 3.09551, 3.42292", \
            "0.513295, 0.630078, 0.674935, 0.77959, 0.952457, 1.58702, 2.20135, 2.69375, 3.09129, 3.42283", \
            "0.513898, 0.629389, 0.673768, 0.778242, 0.951622, 1.5873, 2.20103, 2.69194, 3.09673, 3.41868" \
          );
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        sdf_cond : "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0";
        cell_rise (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "1.78564, 1.89764, 2.02851, 2.44779, 2.77436, 3.18904, 3.53485, 3.99816, 4.65572, 5.48616", \
            "2.12002, 2.23216, 2.36265, 2.78127, 3.1077, 3.51963, 3.87332, 4.31533, 5.00463, 5.83038", \
            "2.32968, 2.43821, 2.5623, 2.97889, 3.30681, 3.73996, 4.0764, 4.55265, 5.1944, 6.02694" \
          );
        }
        rise_transition (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "0.591333, 0.691145, 0.744927, 0.877412, 0.937155, 1.21302, 1.61608, 2.24182, 3.18368, 4.38119", \
            "0.591033, 0.690066, 0.744082, 0.876467, 0.936029, 1.21301, 1.61596, 2.23954, 3.17407, 4.38597", \
            "0.592245, 0.690877, 0.744568, 0.877353, 0.937687, 1.2141, 1.61816, 2.2397, 3.1609, 4.37666" \
          );
        }
        cell_fall (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "2.06064, 2.1802, 2.31603, 2.70624, 3.05279, 3.61007, 4.14113, 4.84217, 5.58936, 6.30531", \
            "2.39106, 2.51208, 2.64841, 3.03844, 3.38512, 3.93852, 4.47835, 5.15942, 5.94349, 6.65153", \
            "2.60019, 2.72028, 2.84835, 3.23827, 3.58567, 4.16054, 4.6848, 5.3931, 6.1484, 6.865" \
          );
        }
        fall_transition (vetrace_delay_3x10) {
          index_1 ("0.01, 0.75, 1.5");
          index_2 ("0.64468, 0.9, 1.2, 2.5, 5, 10, 15, 22, 32, 45");
          values ( \
            "0.511165, 0.654698, 0.707921, 0.828518, 0.984283, 1.59537, 2.20984, 2.70853, 3.11055, 3.44028", \
            "0.510876, 0.655224, 0.707608, 0.828628, 0.98437, 1.59562, 2.20979, 2.70822, 3.10927, 3.44152", \
            "0.511474, 0.655958, 0.707311, 0.827896, 0.985856, 1.5958, 2.2097, 2.70668, 3.10915, 3.44791" \
          );
        }
      }
    }
  }
}
