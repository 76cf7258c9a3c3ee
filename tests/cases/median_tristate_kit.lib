/* Test case for the kit-median gate: a stand-in kit with the data arc and
   both OE_N arcs of one mode, whose when carries only the mode literals
   the real kit uses. The disable delays are flat in load but for the
   heaviest point and give their slews as a scalar 0. A second disable arc
   of the slow mode must never be picked. */
library ("median_tristate_kit") {
	lu_table_template ("del_1_2_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	lu_table_template ("del_1_3_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	cell ("small_pad") {
		pin (PAD) {
			direction : "inout";
			three_state : "OE_N";
			capacitance : 1.2;
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.0, 4.0", \
					  "3.0, 5.0");
				}
				rise_transition ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.5, 3.0", \
					  "0.6, 3.2");
				}
				cell_fall ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.2, 4.1", \
					  "2.7, 4.8");
				}
				fall_transition ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.4, 2.8", \
					  "0.5, 3.0");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_disable";
				timing_sense : "positive_unate";
				when : "(  DM[2] & DM[1] & !DM[0] & SLOW )";
				cell_rise ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("1.1, 15.6, 551.1");
					values("5.10, 5.103, 12.1", \
					  "5.22, 5.224, 12.3", \
					  "5.38, 5.385, 12.6");
				}
				rise_transition (scalar) {
					values("0.0000000");
				}
				cell_fall ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("1.1, 15.6, 551.1");
					values("5.00, 5.006, 11.8", \
					  "5.16, 5.167, 11.9", \
					  "5.32, 5.328, 12.2");
				}
				fall_transition (scalar) {
					values("0.0000000");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_enable";
				timing_sense : "negative_unate";
				when : "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.4, 4.4", \
					  "3.2, 5.6");
				}
				rise_transition ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.8, 3.4", \
					  "0.9, 3.6");
				}
				cell_fall ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.5, 4.5", \
					  "3.1, 5.2");
				}
				fall_transition ("del_1_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.6, 3.1", \
					  "0.7, 3.3");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_disable";
				timing_sense : "positive_unate";
				when : "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("1.1, 15.6, 551.1");
					values("2.30, 2.302, 9.1", \
					  "2.42, 2.423, 9.3", \
					  "2.58, 2.584, 9.6");
				}
				rise_transition (scalar) {
					values("0.0000000");
				}
				cell_fall ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("1.1, 15.6, 551.1");
					values("2.20, 2.204, 8.8", \
					  "2.36, 2.365, 8.9", \
					  "2.52, 2.526, 9.2");
				}
				fall_transition (scalar) {
					values("0.0000000");
				}
			}
		}
	}
}
