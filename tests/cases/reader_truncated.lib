/* Test case for the Liberty reader: the file stops in the middle of a
   values row, as a copy cut short would. */
library ("reader_truncated") {
	lu_table_template ("del_1_3_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	cell ("small_pad") {
		pin (PAD) {
			timing () {
				related_pin : "OUT";
				cell_rise ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("1.1, 3.5, 15.6");
					values("3.09, 3.72, 4.89", \
					  "3.32, 3.9
