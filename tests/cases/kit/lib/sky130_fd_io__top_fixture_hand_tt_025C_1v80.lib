/* Made-up library of the fixture's pad in hand */
library ("sky130_fd_io__top_fixture_hand_tt_025C_1v80") {
	delay_model : "table_lookup";
	cell ("sky130_fd_io__top_fixture_hand") {
		pg_pin (VCCD) {
			pg_type : "primary_power";
		}
		pg_pin (VSSD) {
			pg_type : "primary_ground";
		}
		bus(DM) {
			direction : input;
			pin ("DM[1]") {
				direction : "input";
			}
			pin ("DM[0]") {
				direction : "input";
			}
		}
		pin (OUT) {
			direction : "input";
		}
		pin (OE_N) {
			direction : "input";
		}
		pin (PAD) {
			direction : "inout";
		}
	}
}
