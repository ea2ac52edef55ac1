* the column with its supplies, tester, logic drivers and loads, shared by the column and trim benches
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

* photodiode, 20 fF
xphotodiode pd 0 cap_cmim w=3.65u l=3.65u

* ADC loads, 1 pF each
xload_signal out_signal 0 cap_cmim w=25.8u l=25.8u
xload_reset out_reset 0 cap_cmim w=25.8u l=25.8u

xcolumn vdd vdd_bias vdd_buffer 0 vss_sink vdd_core pd sel rst shs shr test_sense test_ref
+ trim_clk trim_start reset_n code_select code_in4 code_in3 code_in2 code_in1 code_in0
+ bias_range1 bias_range0 out_signal out_reset code4 code3 code2 code1 code0 trim_error column
