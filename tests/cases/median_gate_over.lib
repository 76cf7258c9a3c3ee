/* Test case for the kit-median gate: errors against median_gate_kit.lib
   of cell_rise +10, +25.05, +25.15, +40, rise_transition -5, -45, +30, +2,
   cell_fall +12, -60, -3, +35 and fall_transition +20, -28, -8, +50
   percent. Seven magnitudes lie below 25.05 and seven above 25.15, so the
   median of the sixteen is (25.05 + 25.15) / 2 = 25.1 percent. */
library ("median_gate_over") {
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
				rise_transition ("vetrace_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.475, 1.65", \
					  "0.78, 3.264");
				}
				cell_fall ("vetrace_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.464, 1.64", \
					  "2.619, 6.48");
				}
				fall_transition ("vetrace_2_2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.48, 2.016", \
					  "0.46, 4.5");
				}
			}
		}
	}
}
