/* Test case for the Liberty reader: a header with every threshold but
   slew_derate_from_library. */
library ("reader_no_slew_derate") {
	pulling_resistance_unit : "1kohm";
	input_threshold_pct_rise : 50.000000;
	input_threshold_pct_fall : 50.000000;
	output_threshold_pct_rise : 50.000000;
	output_threshold_pct_fall : 50.000000;
	slew_lower_threshold_pct_fall : 20.000000;
	slew_lower_threshold_pct_rise : 20.000000;
	slew_upper_threshold_pct_fall : 80.000000;
	slew_upper_threshold_pct_rise : 80.000000;
	three_state_pullup_res : "1";
	three_state_pulldn_res : "1";
}
