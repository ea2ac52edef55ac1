bias_loop bench: return ratio of the beta multiplier's loop at its operating point
.include $ROOT/spice/bias.sp
.include $ROOT/spice/sink.sp

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* code 12 and range 01, 5 kohm drivers
rcode4 code4 0 5k
rcode3 code3 vdd 5k
rcode2 code2 vdd 5k
rcode1 code1 0 5k
rcode0 code0 0 5k
rrange1 range1 0 5k
rrange0 range0 vdd 5k
rcheck check_high 0 5k

xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias

* the operating point starts from the running state, not the zero-current one
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.9} v(xbias.start)={vdd}

* test currents into the loop's two gate nodes, no dc, one at a time
iinject_n 0 xbias.gate_n dc 0 ac 1
iinject_p 0 xbias.gate_p dc 0 ac 0

* sink idle, its drain held at a read level through a meter
rsel sel 0 5k
rtrim trim_mode 0 5k
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
rread col read 1k
vread read 0 0.6
rtester test_sense 0 250k

* the sampler's reference diode takes ibuf
xsampler_diode ibuf ibuf vdd vdd sg13_hv_pmos w=4u l=2u as=2.4p ad=2.4p ps=9.2u pd=9.2u

.control
save xbias.gate_n xbias.gate_p i(vread)
op
let isink = -i(vread)

* transimpedances of the two nodes, injecting at gate_n and then at gate_p
ac dec 20 1 1g
let z_nn = v(xbias.gate_n)
let z_pn = v(xbias.gate_p)
alter iinject_n acmag = 0
alter iinject_p acmag = 1
ac dec 20 1 1g
let z_np = v(xbias.gate_n)
let z_pp = v(xbias.gate_p)

* return ratio of the loop: Y12 Y21 / (Y11 Y22) of the two-node admittance
let loop = ac1.z_pn*z_np/(ac1.z_nn*z_pp)
let peak_gain = 99
if op1.isink > 0.5u
  let peak_gain = vecmax(mag(loop))
end
echo "peak_gain = $&peak_gain"
.endc
.end
