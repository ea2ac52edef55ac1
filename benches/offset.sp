dark offset after sampling at the default code
.include $ROOT/spice/pixel.sp
.include $ROOT/spice/sink.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/sampler.sp
vsup vdd 0 pwl(0 0 5u {vdd})

* pixel and bit line
xpix pd col sel rst vdd 0 pixel
xpd pd 0 cap_cmim w=3.65u l=3.65u
xwire col 0 cparasitic c=2p
xrows col 0 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=255 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* sink, returning through a meter so its current reads on any netlist
xsink col vbias sel trim_mode test_sense ihalf vdd 0 sink_return sink
vsink_meter sink_return 0 0
xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias
xsamp col shs shr out_signal out_reset ibuf vdd 0 sampler
xload_s out_signal 0 cap_cmim w=25.82u l=25.82u
xload_r out_reset 0 cap_cmim w=25.82u l=25.82u

* tester pin, idle
rsense test_sense 0 250k
csense test_sense 0 5p

* code 12 at range 01, trim off
vhigh high 0 pwl(0 0 5u {vdd})
rcode4 code4 0 2k
rcode3 code3 high 2k
rcode2 code2 high 2k
rcode1 code1 0 2k
rcode0 code0 0 2k
rrange1 range1 0 2k
rrange0 range0 high 2k
rcheck check_high 0 2k
rtrim trim_mode 0 2k

* clocks: pixel reset at 9 us, then rows at 12 and 22 us
vsel sel_src 0 pwl(0 0 12u 0 12.005u {vdd} 19.5u {vdd} 19.505u 0 22u 0 22.005u {vdd} 29.5u {vdd} 29.505u 0)
rsel sel_src sel 2k
vshs shs_src 0 pwl(0 0 12u 0 12.005u {vdd} 15u {vdd} 15.005u 0 22u 0 22.005u {vdd} 25u {vdd} 25.005u 0)
rshs shs_src shs 2k
vrst rst_src 0 pwl(0 0 9u 0 9.005u {vdd} 10u {vdd} 10.005u 0 15.2u 0 15.205u {vdd} 16.2u {vdd} 16.205u 0
+ 25.2u 0 25.205u {vdd} 26.2u {vdd} 26.205u 0)
rrst rst_src rst 2k
vshr shr_src 0 pwl(0 0 16.2u 0 16.205u {vdd} 19.2u {vdd} 19.205u 0 26.2u 0 26.205u {vdd} 29.2u {vdd} 29.205u 0)
rshr shr_src shr 2k

.save v(out_signal) v(out_reset) v(col) i(vsink_meter)
.control
* The held levels droop through the switches while they wait to be read, and a 20 ns cap on the
* step integrates that droop to within 0.07 mV of a 5 ns one.
tran 5n 31u 0 20n
meas tran isink find i(vsink_meter) at=24.9u
meas tran vs find v(out_signal) at=30.9u
meas tran vr find v(out_reset) at=30.9u
let offset = (vr - vs)*1000
* a sink current far from 2 uA means the bias did not start, so print a failing offset
if (isink < 1u) | (isink > 4u)
  let offset = 1000
end
let isink_ua = isink*1e6
echo "sink current in the read: $&isink_ua uA"
echo "offset_mv = $&offset"
.endc
.end
