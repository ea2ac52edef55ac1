trim bench: the tester's sequence, the code and test_sense after each trim_clk period, then a dark read
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/pixel.sp
.include $ROOT/spice/column.sp
.include $ROOT/benches/column_stimulus.inc
.include $ROOT/benches/column_fixture.inc

.model trim_logic d_cosim simulation="$ROOT/build/cosim/trim_search.so"

* row clocks, 1 kohm drivers; the first rows read after the trim
esel sel_drive 0 sel_n 0 {vdd}
rsel sel_drive sel 1k
eshs shs_drive 0 shs_n 0 {vdd}
rshs shs_drive shs 1k
erst rst_drive 0 rst_n 0 {vdd}
rrst rst_drive rst 1k
eshr shr_drive 0 shr_n 0 {vdd}
rshr shr_drive shr 1k

* no stored code
rselect code_select 0 2k
rcode4 code_in4 0 10k
rcode3 code_in3 0 10k
rcode2 code_in2 0 10k
rcode1 code_in1 0 10k
rcode0 code_in0 0 10k

.control
save time v(test_sense) v(vdd_core) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim_error)
+ v(trim_mode) v(decision) i(vsink_meter)

* through the sink's window in the second row after the trim, with the step capped only in the waits
let trim_stop = read_start + row + sink_to + 50e-9
tran 20n $&trim_stop 0 1u

* code just before each rising edge of trim_clk, test_sense just before each strobe
let step = 1
while step le trim_clock_count
  let sample = trim_clock_first + step * trim_clock_period - 0.5e-6
  let before_strobe = trim_clock_first + (step - 0.5) * trim_clock_period - 0.2e-6
  let after_strobe = trim_clock_first + (step - 0.5) * trim_clock_period + 2e-6
  meas tran core find v(vdd_core) at=$&sample
  meas tran bit4 find v(code4) at=$&sample
  meas tran bit3 find v(code3) at=$&sample
  meas tran bit2 find v(code2) at=$&sample
  meas tran bit1 find v(code1) at=$&sample
  meas tran bit0 find v(code0) at=$&sample
  meas tran sense find v(test_sense) at=$&before_strobe
  meas tran decided find v(decision) at=$&after_strobe
  let half = core / 2
  let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
  let sense_mv = sense * 1000
  let high = decided gt half
  echo period $&step: code $&code, test_sense $&sense_mv mV before the strobe, decision $&high
  let step = step + 1
end

* code and error once the tester has let trim_start fall
meas tran core find v(vdd_core) at=$&code_capture
meas tran bit4 find v(code4) at=$&code_capture
meas tran bit3 find v(code3) at=$&code_capture
meas tran bit2 find v(code2) at=$&code_capture
meas tran bit1 find v(code1) at=$&code_capture
meas tran bit0 find v(code0) at=$&code_capture
meas tran error find v(trim_error) at=$&code_capture
let half = core / 2
let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let failed = error gt half
echo "trimmed_code = $&code"
echo "trim_error = $&failed"

* sink current in the second row's read at the found code, dark pixel, sel high and the gate pulse long over
let sink_start = read_start + row + sink_from
let sink_end = read_start + row + sink_to
meas tran sink avg i(vsink_meter) from=$&sink_start to=$&sink_end
let bias_ua = sink * 1e6
echo "bias_ua = $&bias_ua"
.endc
.end
