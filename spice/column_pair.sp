.include column.sp

* two columns abutted: the shared lines join at the common edge, each column keeps its own pins
.subckt column_pair col_left col_right vdd vdd_bias vdd_buffer vss vss_sink vdd_core sel shs shr
+ test_ref bias_range1 bias_range0
+ test_sense_left code4_left code3_left code2_left code1_left code0_left trim_mode_left strobe_left
+ check_high_left decision_left out_signal_left out_reset_left
+ test_sense_right code4_right code3_right code2_right code1_right code0_right trim_mode_right
+ strobe_right check_high_right decision_right out_signal_right out_reset_right
xleft col_left vdd vdd_bias vdd_buffer vss vss_sink vdd_core sel shs shr test_sense_left test_ref
+ bias_range1 bias_range0 code4_left code3_left code2_left code1_left code0_left trim_mode_left
+ strobe_left check_high_left decision_left out_signal_left out_reset_left column
xright col_right vdd vdd_bias vdd_buffer vss vss_sink vdd_core sel shs shr test_sense_right test_ref
+ bias_range1 bias_range0 code4_right code3_right code2_right code1_right code0_right trim_mode_right
+ strobe_right check_high_right decision_right out_signal_right out_reset_right column
.ends
