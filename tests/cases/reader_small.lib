/* Test case for the Liberty reader: a cut-down pad library with the kit's
   header attributes, a bus pin, templates, a scalar table and continuations. */
library ("reader_small") {
	define(three_state_pullup_res,library,string);
	define(three_state_pulldn_res,library,string);
	technology("cmos");
	delay_model : "table_lookup";
	pulling_resistance_unit : "1kohm";
	time_unit : "1ns";
	capacitive_load_unit(1.000000, \
	  "pf");
	input_threshold_pct_rise : 50.000000;
	input_threshold_pct_fall : 50.000000;
	output_threshold_pct_rise : 50.000000;
	output_threshold_pct_fall : 50.000000;
	slew_lower_threshold_pct_fall : 20.000000;
	slew_lower_threshold_pct_rise : 20.000000;
	slew_upper_threshold_pct_fall : 80.000000;
	slew_upper_threshold_pct_rise : 80.000000;
	slew_derate_from_library : 1.000000;
	three_state_pullup_res : "1";
	three_state_pulldn_res : "1";
	lu_table_template ("del_1_3_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	cell ("small_pad") {
		pad_cell : true;
		bus(DM) {
			bus_type : small_dm_bus;
			direction : input;
			pin ("DM[2]") {
				direction : "input";
				capacitance : 0.006439;
			}
		}
		pin (OUT) {
			direction : "input";
			capacitance : 0.0021;
		}
		pin (PAD) {
			direction : "inout";
			function : "(OUT)";
			three_state : "OE_N";
			timing () { /* data to pad */
				related_pin : "OUT";
				timing_type : combinational;
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("1.1, 3.5, 15.6");
					values("3.09, 3.72, 4.89", \
					  "3.32, 3.95, 5.12", \
					  "3.36, 3.99, 5.16");
				}
				fall_transition (scalar) {
					values("0.0000000");
				}
			}
		}
	}
}
