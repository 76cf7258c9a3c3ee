/* Test case for the equal-board-load median: PAD capacitance 0.7 pF
   against 1.2 pF in median_board_kit.lib, so the kit is read at index_2
   plus 0.5 pF. Every point lies off the kit's grid in both indexes. At
   equal board load the errors are, per table in point order,
   cell_rise +10, -20, +5, +40, rise_transition -30, +15, -2, +25,
   cell_fall +8, -12, +50, -1 and fall_transition +3, -35, +18, -6 percent,
   so the median of the sixteen magnitudes is (12 + 15) / 2 = 13.5. */
library ("median_board_written") {
	lu_table_template ("vetrace_2_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	cell ("small_pad") {
		pin (PAD) {
			direction : "inout";
			capacitance : 0.7;
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & !HLD_OVR";
				cell_rise ("vetrace_2_2") {
					index_1("0.35, 0.85");
					index_2("4.5, 9.5");
					values("3.96, 4.68", \
					  "4.62, 10.01");
				}
				rise_transition ("vetrace_2_2") {
					index_1("0.35, 0.85");
					index_2("4.5, 9.5");
					values("1.26, 3.36375", \
					  "2.156, 4.46875");
				}
				cell_fall ("vetrace_2_2") {
					index_1("0.35, 0.85");
					index_2("4.5, 9.5");
					values("5.832, 7.722", \
					  "9.9, 10.61775");
				}
				fall_transition ("vetrace_2_2") {
					index_1("0.35, 0.85");
					index_2("4.5, 9.5");
					values("0.927, 0.950625", \
					  "1.298, 1.68025");
				}
			}
		}
	}
}
