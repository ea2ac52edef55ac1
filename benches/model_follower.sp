model bench: the follower through its select device, and the photodiode's level after a soft reset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* follower and select, swept at DC
vdd vdd 0 {vdd}
vsel sel 0 {vdd}
vrst rst 0 0
vpd pd 0 0
vcol col 0 0
xpix pd col sel rst vdd 0 pixel

* a second pixel, soft reset as in the read bench, sel low
vsup supply 0 pwl(0 0 5u {vdd})
vreset reset_src 0 pwl(0 0 9u 0 9.005u {vdd} 10u {vdd} 10.005u 0 15.2u 0 15.205u {vdd} 16.2u {vdd} 16.205u 0)
rreset reset_src reset 1k
rselect idle 0 1k
xreset_pixel reset_pd line idle reset supply 0 pixel
xreset_pd reset_pd 0 cap_cmim w=3.65u l=3.65u
rline line 0 1meg

.control
save v(reset_pd)
tran 5n 21.95u
let pd_after_reset = v(reset_pd)[length(v(reset_pd)) - 1]
echo "pd_after_reset = $&pd_after_reset"

* the line swept at gate levels offset from the read level
save i(vcol) v(pd)
set wr_singlescale
set appendwrite
set pd_read = "$&pd_after_reset"
foreach offset $gate_offsets
  let level = $pd_read + $offset
  alter vpd dc = $&level
  dc vcol 0 $&sweep_top 0.01
  wrdata follower.txt v(pd) i(vcol)
end
.endc
.end
