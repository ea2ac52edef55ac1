model bench: the bit line with the loads of a read, small-signal at its levels: its admittance, the
* photodiode's and the sink gate's response
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}

* selected pixel, its photodiode held at vg_read through 1 MH: no drop at DC, over 600 Gohm at 100 kHz
vpd pd_drive 0 {vg_read}
lpd pd_drive pd 1meg
vsel sel_drive 0 {vdd}
rsel sel_drive sel 1k
xpix pd col sel 0 vdd 0 pixel
xpd pd 0 cap_cmim w=3.65u l=3.65u

* 2 pF bit line with the other rows' select devices, driven at its level
xwire col 0 cparasitic c=2p
xrows col 0 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=255 as=1.2p ad=1.2p ps=5.2u pd=5.2u
vcol col 0 dc 0 ac 1

* sink on vbias, bias at the read's code and range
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
vrange1 range1_drive 0 {vdd*range1}
vrange0 range0_drive 0 {vdd*range0}
rrange1 range1_drive range1 5k
rrange0 range0_drive range0 5k
rcheck check_high 0 5k
xbias vdd 0 code4 code3 code2 code1 code0 check_high range1 range0 vbias ihalf ibuf bias
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.9} v(xbias.start)={vdd}
rtrim trim_mode 0 5k
xsink col vbias sel trim_mode test_sense ihalf vdd 0 0 sink
rtester test_sense 0 250k
csense test_sense 0 5p

* wire loads between the macro's blocks, as the column bench's fixture carries them
* (benches/column_wiring.inc)
xwire_vbias vbias 0 cparasitic c=12.8f
xwire_col col 0 cparasitic c=42.1f

* sampler with the signal side tracking, each output into its 1 pF load
vshs shs_drive 0 {vdd}
rshs shs_drive shs 1k
rshr shr 0 1k
xsamp col shs shr out_signal out_reset ibuf vdd 0 sampler
xload_s out_signal 0 cap_cmim w=25.82u l=25.82u
xload_r out_reset 0 cap_cmim w=25.82u l=25.82u

* The reset sample's held node has no DC path while shr is low, and the operating point fails without
* one. 1 Tohm holds it at the line's level; against its 0.5 pF it carries nothing above 1 Hz.
rhold col xsamp.hold_r 1t

* Newton's method alone does not converge on the bias from a cold start, so each level's operating
* point goes straight to gmin stepping.
.option noopiter

.control
save i(vcol) v(vbias) v(pd) v(pd_drive)
set wr_singlescale
set appendwrite

* the photodiode at vg_read in the operating point, with the line at 0 V
op
let pd_error = abs(v(pd) - v(pd_drive))
if pd_error > 1e-3
  echo "error: the photodiode sits $&pd_error V from vg_read"
  quit 1
end

foreach level $line_levels
  alter vcol dc = $level
  ac dec 5 100k 10meg
  wrdata $wave_file i(vcol) v(vbias) v(pd)
end
.endc
.end
