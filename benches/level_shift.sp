level shifter delay
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/level_shift.sp

* supplies
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* logic edge through a pad resistance into a standard-cell buffer at vdd_core
vstim stim 0 pwl(0 0 200n 0 202n {vdd_core} 1200n {vdd_core} 1202n 0 2200n 0 2202n {vdd_core})
rstim stim stim_r 2k
xdrive in stim_r vdd_core 0 sg13g2_buf_1

xshift in out vdd vdd_core 0 level_shift

* load: three dac switch gates and 20 fF of wire
xload1 0 out 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xload2 0 out 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xload3 vdd out vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xwire out 0 cparasitic c=20f

.save v(in) v(out) v(vdd) v(vdd_core)

.control
tran 0.1n 3200n 0 0.2n

* The first edge only sets the latch. The falling edge at 1.2 us and the rising edge at
* 2.2 us are timed, each in a 1 us window. An output edge that never comes is timed at the
* end of its window, and an input edge that never comes at its scheduled time, so a stuck
* shifter or a dead stimulus fails the row.
let out_high = v(out) gt v(vdd)/2
let in_high = v(in) gt v(vdd_core)/2
let fall_window = (time gt 1150n) and (time lt 2150n)
let rise_window = (time gt 2150n) and (time lt 3150n)

let in_fall = vecmin(fall_window * (1 - in_high) * time + (1 - fall_window * (1 - in_high)) * 2150n)
let in_fall = (in_fall lt 2150n) * in_fall + (in_fall ge 2150n) * 1200n
let out_fall = vecmin(fall_window * (1 - out_high) * time + (1 - fall_window * (1 - out_high)) * 2150n)
let in_rise = vecmin(rise_window * in_high * time + (1 - rise_window * in_high) * 3150n)
let in_rise = (in_rise lt 3150n) * in_rise + (in_rise ge 3150n) * 2200n
let out_rise = vecmin(rise_window * out_high * time + (1 - rise_window * out_high) * 3150n)

let fall_ns = (out_fall - in_fall) * 1e9
let rise_ns = (out_rise - in_rise) * 1e9
echo rising edge $&rise_ns ns, falling edge $&fall_ns ns
let delay_ns = (rise_ns gt fall_ns) * rise_ns + (rise_ns le fall_ns) * fall_ns
print delay_ns
.endc
.end
