/* Test case for the Liberty reader: the pin group lacks its closing brace,
   so the cell's brace closes the pin and the library is never closed. */
library ("reader_missing_brace") {
	delay_model : "table_lookup";
	cell ("small_pad") {
		pin (PAD) {
			direction : "inout";
			capacitance : 1.117215;
	}
}
