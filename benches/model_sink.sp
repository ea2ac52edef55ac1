model bench: sink current over the 32 codes at range 01, drain at the read level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}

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
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.9} v(xbias.start)={vdd}

* sink idle between pulses, its drain held through a meter at the read level
rsel sel 0 5k
rtrim trim_mode 0 5k
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
rread col read 1k
vread read 0 {read_level}
rtester test_sense 0 250k
xibuf ibuf ibuf vdd vdd sg13_hv_pmos w=1.5u l=6u ng=1 as=0.9p ad=0.9p ps=4.2u pd=4.2u

* Without a shunt at every node an operating point here can fail and fall back to a transient one.
* Newton's method alone does not converge on the bias from a cold start, so an operating point goes
* straight to gmin stepping.
.option rshunt=1e12 noopiter

.control
save i(vread) v(code)
dc vcode 0 31 1
set wr_singlescale
wrdata sink_codes.txt i(vread)
.endc
.end
