/* Test case for the kit-median gate: errors against median_kit.lib of
   +10, +25.05, +25.15 and +40 percent, so the median is 25.1 percent. */
library ("median_over") {
	lu_table_template ("vetrace_2_2") {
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
				when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & !HLD_OVR";
				cell_rise ("vetrace_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.2, 5.002", \
					  "3.7545, 7.0");
				}
			}
		}
	}
}
