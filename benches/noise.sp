read noise estimate at the dark level
vsup vdd 0 {vdd}

* pixel held at its dark reset level through a noiseless path
* A larger resistor leaves the operating point of pd unconverged.
vpdset pdset 0 dc {vdd-0.91} ac 1
rpdset pdset pd 1meg noisy=0
xpix pd col sel rst vdd 0 pixel
xpd pd 0 cap_cmim w=3.65u l=3.65u

* bit line
xwire col 0 cparasitic c=2p
xrows col 0 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=255 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* sink, returning through a meter so its current reads on any netlist
xsink col vbias sel trim_mode test_sense ihalf vdd 0 sink_return sink
vsink_meter sink_return 0 0
xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias
xsamp col shs shr out_signal out_reset ibuf vdd 0 sampler
xload_s out_signal 0 cap_cmim w=25.82u l=25.82u
xload_r out_reset 0 cap_cmim w=25.82u l=25.82u
rsense test_sense 0 250k
csense test_sense 0 5p

* code 12 at range 01, trim off
vhigh high 0 {vdd}
rcode4 code4 0 2k
rcode3 code3 high 2k
rcode2 code2 high 2k
rcode1 code1 0 2k
rcode0 code0 0 2k
rrange1 range1 0 2k
rrange0 range0 high 2k
rcheck check_high 0 2k
rtrim trim_mode 0 2k

* row selected, signal sample tracking
rsel sel high 2k
rshs shs high 2k
vshr shr_src 0 0
rshr shr shr_src 2k
rrst rst 0 2k

btemp tempnode 0 v=temper

* the operating point starts from the running bias, not the zero-current one
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.9} v(xbias.start)={vdd}

* In the signal sample hold_r hangs on an off switch, and the operating point does not converge
* without a DC path. A 1e12 ohm shunt on every node gives one, and moved no figure of this bench
* by more than 0.03% at typical.
.options rshunt=1e12

.control
op
echo "dark level: pd $&v(pd) V, line $&v(col) V"
let isink = i(vsink_meter)*1e6
let kt = 1.380649e-23*(v(tempnode) + 273.15)
set isink = "$&isink"
set kt = "$&kt"
set vddv = "$&v(vdd)"
let pdlow = v(pd) - 0.01
let pdhigh = v(pd) + 0.01
set pdlow = "$&pdlow"
set pdhigh = "$&pdhigh"

* gains from pd and from the line to the held output
dc vpdset $pdlow $pdhigh 0.01
let apd = (v(out_signal)[2] - v(out_signal)[0])/(v(pd)[2] - v(pd)[0])
let abuf = (v(out_signal)[2] - v(out_signal)[0])/(v(col)[2] - v(col)[0])
set apd = "$&apd"
set abuf = "$&abuf"

* line noise, differenced over the 4.2 us between the two samples
noise v(col) vpdset dec 20 1 10G
setplot noise1
let psd = onoise_spectrum*onoise_spectrum*2*(1 - cos(2*pi*frequency*4.2e-6))
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let mid = (psd[1,n-1] + psd[0,n-2])/2
let line2 = mean(mid*df)*(n-1)*$abuf*$abuf
set line2 = "$&line2"

* both buffers tracking the same line, so only their own noise is differential
* The switches' noise counted here overlaps the sampled kT/C term, so the estimate errs high.
alter vshr dc = $vddv
noise v(out_reset,out_signal) vpdset dec 20 1 10G
setplot noise4
let buffer2 = onoise_total*onoise_total

* reset kT/2C on 20 fF and sampled kT/C on 0.5 pF, each in both samples
let reset2 = 2*$apd*$apd*$kt/(2*20e-15)
let sample2 = 2*$abuf*$abuf*$kt/0.5e-12
let total = 1e6*sqrt(reset2 + sample2 + $line2 + buffer2)
let reset_uv = 1e6*sqrt(reset2)
let sample_uv = 1e6*sqrt(sample2)
let line_uv = 1e6*sqrt($line2)
let buffer_uv = 1e6*sqrt(buffer2)
echo "estimate from .noise with reset and sampled kT/C added, not a periodic noise analysis"
echo "reset, sampled, line and buffer noise (uV rms, differential): $&reset_uv $&sample_uv $&line_uv $&buffer_uv"
echo "gain from pd $apd, from the line $abuf, sink current $isink uA"
if ($isink < 1) | ($isink > 4)
  let total = 1e6
end
echo "read_noise_uv = $&total"
.endc
.end
