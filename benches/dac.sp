dac bench: sink current over the 32 codes at range 01, at code 12 on each range, and the drift of the 27 C code
.include $ROOT/spice/bias.sp
.include $ROOT/spice/sink.sp

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* code pattern from one swept level, bits at vdd level through 5 kohm
vcode code 0 0
bcode4 drive4 0 v = {vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bcode3 drive3 0 v = {vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bcode2 drive2 0 v = {vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bcode1 drive1 0 v = {vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bcode0 drive0 0 v = {vdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
rcode4 drive4 code4 5k
rcode3 drive3 code3 5k
rcode2 drive2 code2 5k
rcode1 drive1 code1 5k
rcode0 drive0 code0 5k
vrange1 range1_drive 0 0
vrange0 range0_drive 0 {vdd}
rrange1 range1_drive range1 5k
rrange0 range0_drive range0 5k
rcheck check_high 0 5k

xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias

* The operating point starts from the running state, not the zero-current one. Newton's method
* alone converges on this bias neither from a cold start nor from the previous code's solution, so
* every operating point goes straight to gmin stepping.
.option noopiter
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.9} v(xbias.start)={vdd}

* sink idle, its drain held through a meter at 1.1 V, inside the 0.9 to 1.35 V that the trim cascode holds
rsel sel 0 5k
rtrim trim_mode 0 5k
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
rread col read 1k
vread read 0 1.1
rtester test_sense 0 250k

* the sampler's reference diode takes ibuf
xsampler_diode ibuf ibuf vdd vdd sg13_hv_pmos w=4u l=2u as=2.4p ad=2.4p ps=9.2u pd=9.2u

.control
save i(vread) v(vdd)

* every code at the corner's temperature
dc vcode 0 31 1
let isink = -i(vread)
let steps = isink[1,31] - isink[0,30]
let mean_step = (isink[31] - isink[0])/31
let min_step_pct = -100
if isink[12] > 0.5u & mean_step > 0
  let min_step_pct = 100*vecmin(steps)/mean_step
end
let untrimmed_ua = 1e6*isink[12]
let error = abs(isink - 2u)
let nearest_code = 0
let index = 1
while index < 32
  if error[index] < error[nearest_code]
    let nearest_code = index
  end
  let index = index + 1
end
echo "min_step_pct = $&min_step_pct"
echo "untrimmed_ua = $&untrimmed_ua"
echo "nearest_code = $&nearest_code"

* the sink at code 12 on each range, 01 restored after
alter vcode dc = 12
op
let supply = v(vdd)
set supply = "$&supply"
alter vrange1 dc = 0
alter vrange0 dc = 0
op
let range00_ua = -1e6*i(vread)
echo "range00_ua = $&range00_ua"
alter vrange0 dc = $supply
op
let range01_ua = -1e6*i(vread)
echo "range01_ua = $&range01_ua"
alter vrange1 dc = $supply
alter vrange0 dc = 0
op
let range10_ua = -1e6*i(vread)
echo "range10_ua = $&range10_ua"
alter vrange0 dc = $supply
op
let range11_ua = -1e6*i(vread)
echo "range11_ua = $&range11_ua"
alter vrange1 dc = 0

* The code nearest 2 uA at 27 C, held at both ends of the range. The DAC is monotonic, so
* bisection finds the codes either side of 2 uA in five to seven operating points where a sweep
* takes 32.
option temp=27
set low = 0
set high = 31
set low_current = -1
set high_current = -1
repeat 5
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alter vcode dc = $middle
  op
  let current = -i(vread)
  set current = "$&current"
  if current < 2u
    set low = $middle
    set low_current = $current
  else
    set high = $middle
    set high_current = $current
  end
end
if $low_current < 0
  alter vcode dc = $low
  op
  let current = -i(vread)
  set low_current = "$&current"
end
if $high_current < 0
  alter vcode dc = $high
  op
  let current = -i(vread)
  set high_current = "$&current"
end
if abs($low_current - 2u) < abs($high_current - 2u)
  set code27 = $low
  set i27 = $low_current
else
  set code27 = $high
  set i27 = $high_current
end
echo "code at 27 C: $code27"
alter vcode dc = $code27
option temp=-20
op
let drift_cold_pct = 100*(-i(vread)/$i27 - 1)
echo "drift_cold_pct = $&drift_cold_pct"
option temp=70
op
let drift_hot_pct = 100*(-i(vread)/$i27 - 1)
echo "drift_hot_pct = $&drift_hot_pct"
.endc
.end
