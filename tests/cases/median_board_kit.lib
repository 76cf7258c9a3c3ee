/* Test case for the equal-board-load median: a stand-in kit whose PAD
   capacitance is 1.2 pF and whose four tables are one grid, with corners
   2, 6, 3 and 9, scaled by 1, 0.5, 1.5 and 0.25. */
library ("median_board_kit") {
	lu_table_template ("del_2_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	cell ("small_pad") {
		pin (PAD) {
			direction : "inout";
			capacitance : 1.2;
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_2_2") {
					index_1("0.1, 1.1");
					index_2("2, 12");
					values("2, 6", \
					  "3, 9");
				}
				rise_transition ("del_2_2") {
					index_1("0.1, 1.1");
					index_2("2, 12");
					values("1, 3", \
					  "1.5, 4.5");
				}
				cell_fall ("del_2_2") {
					index_1("0.1, 1.1");
					index_2("2, 12");
					values("3, 9", \
					  "4.5, 13.5");
				}
				fall_transition ("del_2_2") {
					index_1("0.1, 1.1");
					index_2("2, 12");
					values("0.5, 1.5", \
					  "0.75, 2.25");
				}
			}
		}
	}
}
