read bench: one row read after the sink's gate pulse has pulled the bit line low
.include $ROOT/spice/pixel.sp
.include $ROOT/spice/column.sp
vsup vdd 0 pwl(0 0 5u {vdd})
vcore vdd_core 0 pwl(0 0 5u {vdd_core})

* pixel and 2 pF bit line with the other rows' select devices
xpix pd col sel rst vdd 0 pixel
xpd pd 0 cap_cmim w=3.65u l=3.65u
xwire col 0 cparasitic c=2p
xrows col 0 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=255 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* the column macro with its 1 pF ADC loads, decision unloaded
xcolumn col vdd vdd vdd 0 0 vdd_core sel shs shr test_sense test_ref
+ bias_range1 bias_range0 code4 code3 code2 code1 code0 trim_mode strobe check_high decision
+ out_signal out_reset column
xload_s out_signal 0 cap_cmim w=25.82u l=25.82u
xload_r out_reset 0 cap_cmim w=25.82u l=25.82u

* tester, idle: 250 kohm and probe on test_sense, 0.5 V reference through 2 kohm
rsense test_sense 0 250k
csense test_sense 0 5p
vref reference 0 0.5
rref reference test_ref 2k

* code 12 at range 01, trim off, at vdd_core
rcode4 code4 0 2k
rcode3 code3 vdd_core 2k
rcode2 code2 vdd_core 2k
rcode1 code1 0 2k
rcode0 code0 0 2k
rrange1 bias_range1 0 2k
rrange0 bias_range0 vdd_core 2k
rcheck check_high 0 2k
rtrim trim_mode 0 2k
rstrobe strobe 0 2k

* clocks: pixel reset at 9 us, a row at 12 us whose sel fall fires the gate pulse, the read at 22 us
vsel sel_src 0 pwl(0 0 12u 0 12.005u {vdd} 19.5u {vdd} 19.505u 0 22u 0 22.005u {vdd} 29.5u {vdd} 29.505u 0)
rsel sel_src sel 1k
vshs shs_src 0 pwl(0 0 12u 0 12.005u {vdd} 15u {vdd} 15.005u 0 22u 0 22.005u {vdd} 25u {vdd} 25.005u 0)
rshs shs_src shs 1k
vrst rst_src 0 pwl(0 0 9u 0 9.005u {vdd} 10u {vdd} 10.005u 0 15.2u 0 15.205u {vdd} 16.2u {vdd} 16.205u 0)
rrst rst_src rst 1k
vshr shr_src 0 pwl(0 0 16.2u 0 16.205u {vdd} 19.2u {vdd} 19.205u 0)
rshr shr_src shr 1k

.save v(sel) v(col)
.control
tran 2n 25.2u 0 5n

* from sel at half vdd to the last moment that the line is more than 0.25 mV from its level at
* the end of the signal sample
meas tran high find v(sel) at=24u
let half = high/2
meas tran select when v(sel)=$&half rise=1 from=21.9u
meas tran low find v(col) at=21.95u
meas tran final find v(col) at=25u
let outside = (abs(v(col) - final) gt 0.25m) * (time ge select) * (time le 25u)
let last = vecmax(outside * time)
let readout_us = (last - select)*1e6
let swing_mv = (final - low)*1e3
echo "line from $&swing_mv mV below its final level"
* a line that the gate pulse left high is not the case this row judges
if swing_mv < 100
  let readout_us = 1000
end
echo "readout_us = $&readout_us"
.endc
.end
