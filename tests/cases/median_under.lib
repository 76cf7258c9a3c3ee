/* Test case for the kit-median gate: errors against median_kit.lib of
   +10, +24.85, +24.95 and +40 percent, so the median is 24.9 percent. */
library ("median_under") {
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
					values("2.2, 4.994", \
					  "3.7485, 7.0");
				}
			}
		}
	}
}
