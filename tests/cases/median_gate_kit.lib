/* Test case for the kit-median gate: a stand-in kit with one data-to-pad
   arc holding all four tables, whose when carries only the five mode
   literals the real kit uses. */
library ("median_gate_kit") {
	lu_table_template ("del_1_2_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	cell ("small_pad") {
		pin (PAD) {
			direction : "inout";
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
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
		}
	}
}
