model bench: sink current against its drain at one code on each range, and the sampler's followers
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}

* code and range bits at vdd level through 5 kohm
vcode4 drive4 0 {vdd*bit4}
vcode3 drive3 0 {vdd*bit3}
vcode2 drive2 0 {vdd*bit2}
vcode1 drive1 0 {vdd*bit1}
vcode0 drive0 0 {vdd*bit0}
rcode4 drive4 code4 5k
rcode3 drive3 code3 5k
rcode2 drive2 code2 5k
rcode1 drive1 code1 5k
rcode0 drive0 code0 5k
vrange1 range1_drive 0 0
vrange0 range0_drive 0 0
rrange1 range1_drive range1 5k
rrange0 range0_drive range0 5k
rcheck check_high 0 5k
xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.9} v(xbias.start)={vdd}

* sink idle between pulses, its drain swept through a meter
rsel sel 0 5k
rtrim trim_mode 0 5k
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
rread col read 1k
vread read 0 0
rtester test_sense 0 250k

* sampler tracking, its input swept, each output into its 1 pF load
vtrack track 0 {vdd}
vsample sample 0 0
xsamp sample track track out_signal out_reset ibuf vdd 0 sampler
xload_s out_signal 0 cap_cmim w=25.82u l=25.82u
xload_r out_reset 0 cap_cmim w=25.82u l=25.82u

* Without a shunt at every node and more iterations an operating point here can fail and fall back
* to a transient one.
.option rshunt=1e12 itl1=1000

.control
save i(vread) v(range1_drive) v(range0_drive) v(vbias) v(out_signal) v(out_reset)
set wr_singlescale
set appendwrite
foreach range 0 1 2 3
  let high = floor($range/2)*supply
  let low = ($range - 2*floor($range/2))*supply
  alter vrange1 dc = $&high
  alter vrange0 dc = $&low
  dc vread 0 $&sweep_top 0.02
  wrdata sink_ranges.txt v(range1_drive) v(range0_drive) i(vread) v(vbias)
end
alter vrange1 dc = 0
alter vrange0 dc = $&supply
dc vsample 0 $&sweep_top 0.02
unset appendwrite
wrdata sampler.txt v(out_signal) v(out_reset)
.endc
.end
