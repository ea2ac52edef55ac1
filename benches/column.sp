column bench: power-up, trim search, reads of a staircase of exposures, power cycle on the stored code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/pixel.sp
.include $ROOT/spice/column.sp
.include $ROOT/benches/column_stimulus.inc
.include $ROOT/benches/column_fixture.inc
.include $ROOT/benches/column_wiring.inc

.model trim_logic d_cosim simulation="$ROOT/build/cosim/trim_search.so"
.model nvm_cell d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model capture_in adc_bridge in_low=0.45 in_high=0.55 rise_delay=10p fall_delay=10p

* row clocks, 1 kohm drivers
esel sel_drive 0 sel_n 0 {vdd}
rsel sel_drive sel 1k
eshs shs_drive 0 shs_n 0 {vdd}
rshs shs_drive shs 1k
erst rst_drive 0 rst_n 0 {vdd}
rrst rst_drive rst 1k
eshr shr_drive 0 shr_n 0 {vdd}
rshr shr_drive shr 1k

* stored code selected after the power cycle
eselect select_drive 0 code_select_n 0 {vdd_core}
rselect select_drive code_select 2k

* stored code: the chip's fuse bank, written once the search has ended
astore_in [code4 code3 code2 code1 code0] [found4 found3 found2 found1 found0] logic_in
acapture [capture_n] [capture] capture_in
astore4 found4 capture null null kept4 null nvm_cell
astore3 found3 capture null null kept3 null nvm_cell
astore2 found2 capture null null kept2 null nvm_cell
astore1 found1 capture null null kept1 null nvm_cell
astore0 found0 capture null null kept0 null nvm_cell
astore_out [kept4 kept3 kept2 kept1 kept0] [stored4 stored3 stored2 stored1 stored0] logic_out
rstored4 stored4 code_in4 10k
rstored3 stored3 code_in3 10k
rstored2 stored2 code_in2 10k
rstored1 stored1 code_in1 10k
rstored0 stored0 code_in0 10k

* ngspice has no time-varying step limit, so a 2 MHz tone on an isolated capacitor, switched on for
* 1.3 us from each sel rise, holds the step near 8 ns while the line settles. At a 50 ns step the
* line settles too fast by a few tenths of a millivolt and the readout reads 8% short (slow_hot).
.param pace_frequency = 2e6
bpace pace 0 v = v(pace_gate) * sin(6.283185 * {pace_frequency} * time)
cpace pace 0 1n

.control
save time v(sel) v(shs) v(shr) v(pd) v(col) v(out_signal) v(out_reset)
+ v(xcolumn.vbias) v(vdd) v(vdd_core) i(vdd_meter) i(vbias_meter) i(vbuffer_meter) i(vsink_meter)
+ i(vcore_meter)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_error) v(trim_mode)
+ v(xcolumn.xsink.gate) v(test_sense)
* Elsewhere the time step follows the truncation error across the edges, and the 1 us cap only
* shapes the waits.
* ngspice lowers trtol from 7 to 1 for any XSPICE device. Only the one-shot and the exposure of each
* row, after its samples are held, run at 7, which takes half the points there and moves no figure.
* Elsewhere 7 is not safe: the photodiode's hard reset from a discharged level ends 4 to 7 mV high and
* the lag reads 3 points high, one slow_cold mismatch sample stopped in the power-up with a time step
* too small, and a trim run stopped at a trim_clk edge at fast_hot.
let row_start = read_start
stop when time > $&read_start
tran 20n $&stop 0 1u
while row_start < power_down - 1e-9
  let relaxed_from = row_start + quiet_from
  let relaxed_to = row_start + quiet_to
  set xtrtol=1
  delete all
  stop when time > $&relaxed_from
  resume
  set xtrtol=7
  delete all
  stop when time > $&relaxed_to
  resume
  let row_start = row_start + row
end
set xtrtol=1
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata column.dat v(sel) v(shs) v(shr) v(pd) v(col) v(out_signal) v(out_reset)
+ v(xcolumn.vbias) v(vdd) v(vdd_core) i(vdd_meter) i(vbias_meter) i(vbuffer_meter) i(vsink_meter)
+ i(vcore_meter)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_error) v(trim_mode)
+ v(xcolumn.xsink.gate) v(test_sense)
.endc
.end
