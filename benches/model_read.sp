model bench: one row read after the sink's gate pulse has pulled the bit line low, at one code and range
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vsup vdd 0 pwl(0 0 5u {vdd})

* pixel and 2 pF bit line with the other rows' select devices
xpix pd col sel rst vdd 0 pixel
xpd pd 0 cap_cmim w=3.65u l=3.65u
xwire col 0 cparasitic c=2p
xrows col 0 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=255 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* sink, bias and sampler with its 1 pF loads
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias
xsamp col shs shr out_signal out_reset ibuf vdd 0 sampler
xload_s out_signal 0 cap_cmim w=25.82u l=25.82u
xload_r out_reset 0 cap_cmim w=25.82u l=25.82u

* wire loads between the macro's blocks, as the column bench's fixture carries them
* (benches/column_wiring.inc)
xwire_vbias vbias 0 cparasitic c=12.8f
xwire_col col 0 cparasitic c=42.1f

* tester pin, idle
rsense test_sense 0 250k
csense test_sense 0 5p

* code and range, trim off
vcode4 drive4 0 pwl(0 0 5u {vdd*bit4})
vcode3 drive3 0 pwl(0 0 5u {vdd*bit3})
vcode2 drive2 0 pwl(0 0 5u {vdd*bit2})
vcode1 drive1 0 pwl(0 0 5u {vdd*bit1})
vcode0 drive0 0 pwl(0 0 5u {vdd*bit0})
vrange1 range1_drive 0 pwl(0 0 5u {vdd*range1})
vrange0 range0_drive 0 pwl(0 0 5u {vdd*range0})
rcode4 drive4 code4 2k
rcode3 drive3 code3 2k
rcode2 drive2 code2 2k
rcode1 drive1 code1 2k
rcode0 drive0 code0 2k
rrange1 range1_drive range1 2k
rrange0 range0_drive range0 2k
rcheck check_high 0 2k
rtrim trim_mode 0 2k

* clocks: pixel reset at 9 us, a row at 12 us whose sel fall fires the gate pulse, the read at 22 us
vsel sel_src 0 pwl(0 0 12u 0 12.005u {vdd} 19.5u {vdd} 19.505u 0 22u 0 22.005u {vdd} 29.5u {vdd} 29.505u 0)
rsel sel_src sel 1k
vshs shs_src 0 pwl(0 0 12u 0 12.005u {vdd} 15u {vdd} 15.005u 0 22u 0 22.005u {vdd} 25u {vdd} 25.005u 0)
rshs shs_src shs 1k
vrst rst_src 0 pwl(0 0 9u 0 9.005u {vdd} 10u {vdd} 10.005u 0 15.2u 0 15.205u {vdd} 16.2u {vdd} 16.205u 0)
rrst rst_src rst 1k
vshr shr_src 0 pwl(0 0 16.2u 0 16.205u {vdd} 19.2u {vdd} 19.205u 0)
rshr shr_src shr 1k

* ngspice has no time-varying step limit, so an 8 MHz tone on an isolated capacitor, switched on
* just before sel rises, holds the step near 4 ns through the read, where the readout is taken
* from the time points; a 20 ns cap shapes the row before it. Against a 5 ns cap over the whole
* row the readouts moved by 0.2 to 0.6% (typical, four ranges) in a third of the time points.
vpace_gate pace_gate 0 pwl(0 0 21.9u 0 21.905u 1)
bpace pace 0 v = v(pace_gate) * sin(6.283185 * 8e6 * time)
cpace pace 0 1n

.save v(sel) v(col) v(pd) v(vbias) v(out_signal)
.control
tran 2n 25.2u 0 20n

* the read's waveform: the bench measures the readout from it, and takes the model's inputs and
* the plots from it
set wr_singlescale
wrdata $wave_file v(sel) v(col) v(pd) v(vbias) v(out_signal)
.endc
.end
