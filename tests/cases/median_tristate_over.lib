/* Test case for the kit-median gate: the data arc and both OE_N arcs
   against median_tristate_kit.lib. Errors in point order are
   combinational cell_rise +10, -30, +5, +45, rise_transition -2, +28,
   -18, +60, cell_fall +15, -35, +3, -50, fall_transition +8, +26, -20, +70,
   three_state_enable cell_rise +11, +36, -6, -48, rise_transition +4,
   -29, +17, +55, cell_fall -9, +38, +1, -27, fall_transition +21, -65,
   +14, +31, and three_state_disable cell_rise +12, +25.05, -40 and
   cell_fall -7, -25.15, +33 percent. The kit's disable slews are a scalar
   0, so the six disable slew points are not compared. Of the 38 compared
   magnitudes 18 lie below 25.05 and 18 above 25.15, so the median is
   (25.05 + 25.15) / 2 = 25.1 percent. Without the disable points it would
   be (21 + 26) / 2 = 23.5. */
library ("median_tristate_over") {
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
					values("2.576, 3.07623, 1.548");
				}
				rise_transition ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("0.31, 0.42, 0.57");
				}
				cell_fall ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("2.046, 1.7964, 3.3516");
				}
				fall_transition ("vetrace_delay_3") {
					index_1("0.01, 0.75, 1.5");
					values("0.29, 0.36, 0.48");
				}
			}
		}
	}
}
