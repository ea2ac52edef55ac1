startup bench: bias start-up from a 10 us supply ramp, sink current at code 12 and range 01
.include $ROOT/spice/bias.sp
.include $ROOT/spice/sink.sp

* supplies ramp from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vcore vdd_core 0 pwl(0 0 10u {vdd_core})

* code 12 (01100) and range 01 at vdd level, 5 kohm drivers
rcode4 code4 0 5k
rcode3 code3 vdd 5k
rcode2 code2 vdd 5k
rcode1 code1 0 5k
rcode0 code0 0 5k
rrange1 range1 0 5k
rrange0 range0 vdd 5k
rcheck check_high 0 5k

xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias

* sink idle, its drain held at a read level through a meter
rsel sel 0 5k
rtrim trim_mode 0 5k
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
rread col read 1k
vread read 0 0.6
rtester test_sense 0 250k
ctester test_sense 0 5p

* the sampler's reference diode takes ibuf
xsampler_diode ibuf ibuf vdd vdd sg13_hv_pmos w=4u l=2u as=2.4p ad=2.4p ps=9.2u pd=9.2u

.control
save time i(vread) v(xsink.trimb)
tran 20n 35u 0 20n
let ramp_end = 10u
let isink = -i(vread)
let last = length(isink) - 1
let final = isink[last]

* settled means alive and flat over the last 3 us
let index = last
while time[index] > time[last] - 3u
  let index = index - 1
end
let drift = abs(isink[index] - final)
let left = time[last] - ramp_end
let startup = left
if final > 0.5u & final < 5u
  if drift < 0.005*final
    let index = last
    let found = 0
    while index > 0
      if abs(isink[index] - final) > 0.02*final
        let found = index
        break
      end
      let index = index - 1
    end
    let startup = time[found + 1] - ramp_end
    if startup < 0
      let startup = 0
    end
  end
end
let startup_us = startup*1e6
echo "startup_us = $&startup_us"

* static gate stress: trimb holds vdd on the trim path's pull-off gates, sources at ground
* The 1 mV above 3.3 V keeps a gate that sits exactly at a 3.3 V supply out of the count.
let gate = v(xsink.trimb)
let stress_static_vgs_v = vecmax(gate)
let spans = time[1,last] - time[0,last - 1]
let over = gate[1,last] gt 3.301
let stress_static_over_us = 1e6*mean(spans*over)*last
echo "stress_static_vgs_v = $&stress_static_vgs_v"
echo "stress_static_over_us = $&stress_static_over_us"
.endc
.end
