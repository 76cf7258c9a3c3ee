/* Test case for the Liberty function reader: the three_state of pin PAD
   opens a parenthesis and ends, so its operand is missing. */
library ("three_state_open") {
	cell ("open_pad") {
		pin (OE_N) {
			direction : "input";
		}
		pin (PAD) {
			direction : "inout";
			function : "OE_N";
			three_state : "(";
		}
	}
}
