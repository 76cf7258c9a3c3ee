/* Made-up library of a fixture cell with no specify block; vetrace kit reads only its name */
library ("sky130_fd_io__top_fixture_nospecify_ff_n40C_1v95") {
	delay_model : "table_lookup";
	cell ("sky130_fd_io__top_fixture_nospecify") {
		pin (out) {
			direction : "input";
		}
		pin (pad) {
			direction : "inout";
		}
	}
}
