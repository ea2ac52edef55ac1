comparator offset: the test_sense level at which the decision changes
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/comparator.sp

* supplies
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* tester reference, 0.5 V through its pad
vreference reference 0 0.5
rreference reference inn 2k
creference inn 0 5p

* sense pin: the sink's level through the tester's 250 kohm and probe
vsense level 0 0.5
rsense level inp 250k
csense inp 0 5p

* strobe as in the trim, the low half of a 25 us trim_clk, from a 1 kohm driver with the level shifter's
* edge of about 10 ns; a 2 ns edge stopped the fast_hot run with a time step too small
vstrobe strobe_drive 0 pulse(0 {vdd} 1u 10n 10n 12.5u 25u)
rstrobe strobe_drive strobe 1k

* ngspice has no time-varying step limit, so a 4 MHz tone on an isolated capacitor holds the step
* near 10 ns for 0.5 us either side of each strobe edge, where a coarser step stopped the run at the
* strobe; the waits between run at up to 100 ns
vpace pace_gate 0 pwl(0 0 0.5u 0 0.505u 1 1.5u 1 1.505u 0 13u 0 13.005u 1 14u 1 14.005u 0
+ 25.5u 0 25.505u 1 26.5u 1 26.505u 0)
bpace pace 0 v = v(pace_gate) * sin(6.283185 * 4e6 * time)
cpace pace 0 1n

xcomparator inp inn strobe decision vdd vdd_core 0 comparator
xload decision_buf decision vdd_core 0 sg13g2_buf_1

.save v(decision) v(inp) v(inn) v(vdd_core)

.control
* Each trial starts settled at its level and strobes twice, and the second decision counts,
* so the latch has held a decision and the pin has taken one kick before the one judged.
let search_from = 0.4
let search_to = 0.6
let halvings = 14
let judge_at = 28u
let decision_at = vector(2)
let index = 0
while index lt 2
  let level = search_from + index * (search_to - search_from)
  alter vsense dc = $&level
  tran 10n 28.5u 0 100n
  meas tran judged find v(decision) at=$&judge_at
  meas tran core find v(vdd_core) at=$&judge_at
  let decision_at[index] = judged gt core / 2
  destroy all
  let index = index + 1
end

* decision low with inp at the bottom of the range and high at the top, else no threshold
let low = search_from
let high = search_to
let found = (decision_at[0] eq 0) & (decision_at[1] eq 1)
if found
  let step = 0
  while step lt halvings
    let level = (low + high) / 2
    alter vsense dc = $&level
    tran 10n 28.5u 0 100n
    meas tran judged find v(decision) at=$&judge_at
    meas tran core find v(vdd_core) at=$&judge_at
    if judged gt core / 2
      let high = level
    else
      let low = level
    end
    destroy all
    let step = step + 1
  end
  let offset_mv = ((low + high) / 2 - 0.5) * 1000
else
  echo "decision does not change between $&search_from and $&search_to V"
  let offset_mv = 1000
end
let bracket_uv = (high - low) * 1e6
echo "threshold bracket $&bracket_uv uV"
echo "offset_mv = $&offset_mv"
.endc
.end
