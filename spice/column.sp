.include pixel.sp
.include sink.sp
.include bias.sp
.include sampler.sp
.include comparator.sp
.include level_shift.sp

.subckt column vdd vdd_bias vdd_buffer vss vss_sink vdd_core pd sel rst shs shr test_sense test_ref
+ trim_clk trim_start reset_n code_select code_in4 code_in3 code_in2 code_in1 code_in0
+ bias_range1 bias_range0 out_signal out_reset code4 code3 code2 code1 code0 trim_error

* pixel and bit line
xpixel pd col sel rst vdd vss pixel
* other 255 rows: off select devices, one evaluation for all
xrows vdd vss col vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u m=255
xwire_col col vss cparasitic c=2p

* read path
* The sink device returns on vss_sink and the bias and buffers take vdd_bias and vdd_buffer, so
* each one's current can be measured at its own pin. All three are tied at the chip's supply pads.
xsink col vbias sel trim_mode_hv test_sense ihalf vdd vss vss_sink sink
xsampler col shs shr out_signal out_reset ibuf vdd_buffer vss sampler

* bias and trim
xbias vdd_bias vss code4_hv code3_hv code2_hv code1_hv code0_hv check_high_hv range1_hv range0_hv
+ vbias ihalf ibuf bias
xcomparator test_sense test_ref strobe_hv decision vdd vdd_core vss comparator
xwire_vbias vbias vss cparasitic c=40f
xwire_sense test_sense vss cparasitic c=60f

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

* logic inputs
xin_reset reset_n_buf reset_n vdd_core vss sg13g2_buf_1
xin_start trim_start_buf trim_start vdd_core vss sg13g2_buf_1
xin_clock trim_clk_buf trim_clk vdd_core vss sg13g2_buf_1
xin_decision decision_buf decision vdd_core vss sg13g2_buf_1
xin_select code_select_buf code_select vdd_core vss sg13g2_buf_1
xin_code4 code_in4_buf code_in4 vdd_core vss sg13g2_buf_1
xin_code3 code_in3_buf code_in3 vdd_core vss sg13g2_buf_1
xin_code2 code_in2_buf code_in2 vdd_core vss sg13g2_buf_1
xin_code1 code_in1_buf code_in1 vdd_core vss sg13g2_buf_1
xin_code0 code_in0_buf code_in0 vdd_core vss sg13g2_buf_1

* trim search, co-simulated; the deck supplies the models logic_in, logic_out and trim_logic
ain [reset_n_buf trim_start_buf trim_clk_buf decision_buf code_select_buf
+ code_in4_buf code_in3_buf code_in2_buf code_in1_buf code_in0_buf]
+ [d_reset_n d_start d_clock d_decision d_select d_in4 d_in3 d_in2 d_in1 d_in0] logic_in
atrim [d_reset_n d_start d_clock d_decision d_select d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_mode d_strobe d_check d_error] trim_logic
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_mode d_strobe d_check d_error]
+ [code4_raw code3_raw code2_raw code1_raw code0_raw trim_mode_raw strobe_raw check_high_raw
+ trim_error_raw] logic_out

* logic outputs
xout_code4 code4 code4_raw vdd_core vss sg13g2_buf_2
xout_code3 code3 code3_raw vdd_core vss sg13g2_buf_2
xout_code2 code2 code2_raw vdd_core vss sg13g2_buf_2
xout_code1 code1 code1_raw vdd_core vss sg13g2_buf_2
xout_code0 code0 code0_raw vdd_core vss sg13g2_buf_2
xout_mode trim_mode trim_mode_raw vdd_core vss sg13g2_buf_1
xout_strobe strobe strobe_raw vdd_core vss sg13g2_buf_1
xout_check check_high check_high_raw vdd_core vss sg13g2_buf_1
xout_error trim_error trim_error_raw vdd_core vss sg13g2_buf_1
.ends
