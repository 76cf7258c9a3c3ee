/* Made-up library of a fixture cell, spelt in lower case as the kit's sio_macro library is */
library ("sky130_fd_io__top_fixture_qualifies_tt_025C_1v80") {
	delay_model : "table_lookup";
	cell ("sky130_fd_io__top_fixture_qualifies") {
		pg_pin (vccd) {
			pg_type : "primary_power";
		}
		pg_pin (vssd) {
			pg_type : "primary_ground";
		}
		pin (a) {
			direction : "input";
		}
		bus(oe_n) {
			direction : input;
			pin ("oe_n[1]") {
				direction : "input";
			}
			pin ("oe_n[0]") {
				direction : "input";
			}
		}
		pin (pad) {
			direction : "inout";
		}
	}
}
