* the column macro with the array's bit line, the trim logic, supplies, tester and loads, shared by the
* column and trim benches
.model logic_in adc_bridge in_low={0.45*vdd_core} in_high={0.55*vdd_core} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd_core} t_rise=2n t_fall=2n

* supplies
evdd vdd_source 0 supply_n 0 {vdd}
vdd_meter vdd_source vdd 0
vbias_meter vdd_source vdd_bias 0
vbuffer_meter vdd_source vdd_buffer 0
vsink_meter vss_sink 0 0
ecore core_source 0 supply_n 0 {vdd_core}
vcore_meter core_source vdd_core 0

* tester: 250 kohm and probe on test_sense, 0.5 V reference with its pad
.param tester_r = 250k
rtester test_sense 0 {tester_r}
ctester test_sense 0 5p
vreference reference 0 0.5
rreference reference test_ref 2k
creference test_ref 0 5p

* logic inputs, 2 kohm drivers
ereset reset_drive 0 reset_n_n 0 {vdd_core}
rreset reset_drive reset_n 2k
estart start_drive 0 trim_start_n 0 {vdd_core}
rstart start_drive trim_start 2k
eclock clock_drive 0 trim_clk_n 0 {vdd_core}
rclock clock_drive trim_clk 2k

* range 01
erange0 range0_drive 0 supply_n 0 {vdd_core}
rrange0 range0_drive bias_range0 2k
rrange1 bias_range1 0 2k

* pixel and its photodiode, 20 fF
xpixel pd col sel rst vdd 0 pixel
xphotodiode pd 0 cap_cmim w=3.65u l=3.65u

* bit line: the other 255 rows' off select devices, one evaluation for all, and the 2 pF wire
xrows vdd 0 col 0 sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u m=255
xwire col 0 cparasitic c=2p

* ADC loads, 1 pF each
xload_signal out_signal 0 cap_cmim w=25.8u l=25.8u
xload_reset out_reset 0 cap_cmim w=25.8u l=25.8u

xcolumn col vdd vdd_bias vdd_buffer 0 vss_sink vdd_core sel shs shr test_sense test_ref
+ bias_range1 bias_range0 code4 code3 code2 code1 code0 trim_mode strobe check_high decision
+ out_signal out_reset column

* trim logic's input buffers
xin_reset reset_n_buf reset_n vdd_core 0 sg13g2_buf_1
xin_start trim_start_buf trim_start vdd_core 0 sg13g2_buf_1
xin_clock trim_clk_buf trim_clk vdd_core 0 sg13g2_buf_1
xin_decision decision_buf decision vdd_core 0 sg13g2_buf_1
xin_select code_select_buf code_select vdd_core 0 sg13g2_buf_1
xin_code4 code_in4_buf code_in4 vdd_core 0 sg13g2_buf_1
xin_code3 code_in3_buf code_in3 vdd_core 0 sg13g2_buf_1
xin_code2 code_in2_buf code_in2 vdd_core 0 sg13g2_buf_1
xin_code1 code_in1_buf code_in1 vdd_core 0 sg13g2_buf_1
xin_code0 code_in0_buf code_in0 vdd_core 0 sg13g2_buf_1

* trim search, co-simulated; the bench supplies the model trim_logic
ain [reset_n_buf trim_start_buf trim_clk_buf decision_buf code_select_buf
+ code_in4_buf code_in3_buf code_in2_buf code_in1_buf code_in0_buf]
+ [d_reset_n d_start d_clock d_decision d_select d_in4 d_in3 d_in2 d_in1 d_in0] logic_in
atrim [d_reset_n d_start d_clock d_decision d_select d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_mode d_strobe d_check d_error] trim_logic
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_mode d_strobe d_check d_error]
+ [code4_raw code3_raw code2_raw code1_raw code0_raw trim_mode_raw strobe_raw check_high_raw
+ trim_error_raw] logic_out

* trim logic's output buffers
xout_code4 code4 code4_raw vdd_core 0 sg13g2_buf_2
xout_code3 code3 code3_raw vdd_core 0 sg13g2_buf_2
xout_code2 code2 code2_raw vdd_core 0 sg13g2_buf_2
xout_code1 code1 code1_raw vdd_core 0 sg13g2_buf_2
xout_code0 code0 code0_raw vdd_core 0 sg13g2_buf_2
xout_mode trim_mode trim_mode_raw vdd_core 0 sg13g2_buf_1
xout_strobe strobe strobe_raw vdd_core 0 sg13g2_buf_1
xout_check check_high check_high_raw vdd_core 0 sg13g2_buf_1
xout_error trim_error trim_error_raw vdd_core 0 sg13g2_buf_1
