/* Test case for the kit-median gate: median_tristate_over.lib with the
   disable points at index_1 0.75 moved to cell_rise +24.85 and cell_fall
   -24.95 percent, so the median of the 38 compared magnitudes is
   (24.85 + 24.95) / 2 = 24.9 percent. */
library ("median_tristate_under") {
	lu_table_template ("vetrace_delay_2x2") {
		variable_1 : "input_net_transition";
		variable_2 : "total_output_net_capacitance";
		index_1("1, 2");
		index_2("1, 2");
	}
	lu_table_template ("vetrace_delay_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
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
				when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & !HLD_OVR";
				cell_rise ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.2, 2.8", \
					  "3.15, 7.25");
				}
				rise_transition ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.49, 3.84", \
					  "0.492, 5.12");
				}
				cell_fall ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.53, 2.665", \
					  "2.781, 2.4");
				}
				fall_transition ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.432, 3.528", \
					  "0.4, 5.1");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_enable";
				timing_sense : "negative_unate";
				when : "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & !HLD_OVR";
				cell_rise ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.664, 5.984", \
					  "3.008, 2.912");
				}
				rise_transition ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.832, 2.414", \
					  "1.053, 5.58");
				}
				cell_fall ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("2.275, 6.21", \
					  "3.131, 3.796");
				}
				fall_transition ("vetrace_delay_2x2") {
					index_1("0.01, 1.5");
					index_2("1.1, 15.6");
					values("0.726, 1.085", \
					  "0.798, 4.323");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_disable";
				timing_sense : "positive_unate";
				when : "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & !HLD_OVR";
				cell_rise ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("2.576, 3.07131, 1.548");
				}
				rise_transition ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("0.31, 0.42, 0.57");
				}
				cell_fall ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("2.046, 1.8012, 3.3516");
				}
				fall_transition ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("0.29, 0.36, 0.48");
				}
			}
		}
	}
}
