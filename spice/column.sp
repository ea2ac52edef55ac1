.include sink.sp
.include bias.sp
.include sampler.sp
.include comparator.sp
.include level_shift.sp

.subckt column col vdd vdd_bias vdd_buffer vss vss_sink vdd_core sel shs shr test_sense test_ref
+ bias_range1 bias_range0 code4 code3 code2 code1 code0 trim_mode strobe check_high decision
+ out_signal out_reset

* read path
* The sink device returns on vss_sink and the bias and buffers take vdd_bias and vdd_buffer, so
* each one's current can be measured at its own pin. All three are tied at the chip's supply pads.
xsink col vbias sel trim_mode_hv test_sense ihalf vdd vss vss_sink sink
xsampler col shs shr out_signal out_reset ibuf vdd_buffer vss sampler

* bias and trim
xbias vdd_bias vss code4_hv code3_hv code2_hv code1_hv code0_hv check_high_hv range1_hv range0_hv
+ vbias ihalf ibuf bias
xcomparator test_sense test_ref strobe_hv decision vdd vdd_core vss comparator

* level shifters to vdd
xshift_code4 code4 code4_hv vdd vdd_core vss level_shift
xshift_code3 code3 code3_hv vdd vdd_core vss level_shift
xshift_code2 code2 code2_hv vdd vdd_core vss level_shift
xshift_code1 code1 code1_hv vdd vdd_core vss level_shift
xshift_code0 code0 code0_hv vdd vdd_core vss level_shift
xshift_mode trim_mode trim_mode_hv vdd vdd_core vss level_shift
xshift_strobe strobe strobe_hv vdd vdd_core vss level_shift
xshift_check check_high check_high_hv vdd vdd_core vss level_shift
xshift_range1 bias_range1 range1_hv vdd vdd_core vss level_shift
xshift_range0 bias_range0 range0_hv vdd vdd_core vss level_shift
.ends
