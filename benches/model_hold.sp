* Mitlux model, hold tracking, pedestal and droop

.include ip/sample_hold.spice

.param step_at = 3u
.param sample_edge = 12u
.csparam step_at = {step_at}
.csparam sample_edge = {sample_edge}

* supplies and bias
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* step both inputs by 0.5 V apart while tracking, with 100 ns edges through 1 kOhm
* After the sample edge they swing as the next frame swings them: back to vcm 1 us
* later, when its reset starts, and up again over its window from 5 us later on. A
* hold switch that conducts in hold then moves the held reading and the droop.
vinp inp_pin 0 pwl(0 1.5 {step_at} 1.5 {step_at + 100n} 2.0 {sample_edge + 1u} 2.0
+ {sample_edge + 1.1u} 1.5 {sample_edge + 6u} 1.5 {sample_edge + 50u} 2.0)
rinp inp_pin inp 1k
vinn inn_pin 0 pwl(0 1.5 {step_at} 1.5 {step_at + 100n} 1.0 {sample_edge + 1u} 1.0
+ {sample_edge + 1.1u} 1.5 {sample_edge + 6u} 1.5 {sample_edge + 50u} 1.0)
rinn inn_pin inn 1k

* track from the start to the sample edge through the channel's level shifter
vtrack track_pin 0 pwl(0 {dvdd} {sample_edge - 2.5n} {dvdd} {sample_edge + 2.5n} 0)
rtrack track_pin track_lv 50
xlstrack track_lv track trackb dvdd vdda 0 level_shifter

* hold and ADC loads
xhold inp inn out_p out_n track trackb vbn vbp vbcn vbcp vdda 0 sample_hold
cloadp out_p 0 5p
cloadn out_n 0 5p

.control
save v(out_p) v(out_n) v(inp) v(inn)
tran 10n 64u

* read the tracking error 0.5 and 1.5 us after the step, and the held values
* The held value is read 2 us after the edge, where valid rises in the channel.
let t_one = step_at + 0.5u
let t_two = step_at + 1.5u
let t_final = sample_edge - 0.1u
let t_held = sample_edge + 2u
let t_end = sample_edge + 50u
let step_span = t_two - t_one
let droop_span = t_end - t_held
echo "deck step_span_s = $&step_span"
echo "deck droop_span_s = $&droop_span"
* Every reading is a deviation from vcm, so the seven digits that meas keeps
* resolve 0.1 uV. Absolute voltages near 2 V would be quantised at 1 uV.
foreach side p n
  let one = 1e99
  let two = 1e99
  let final = 1e99
  let input = 1e99
  let held = 1e99
  let late = 1e99
  let output = v(out_$side) - 1.5
  let input_side = v(in$side) - 1.5
  meas tran one find output at=$&t_one
  meas tran two find output at=$&t_two
  meas tran final find output at=$&t_final
  meas tran input find input_side at=$&t_final
  meas tran held find output at=$&t_held
  meas tran late find output at=$&t_end
  if (one > 1e98) or (two > 1e98) or (final > 1e98) or (input > 1e98) or (held > 1e98) or (late > 1e98)
    echo "error: hold side $side not read"
    quit 1
  end
  let one_error = final - one
  let two_error = final - two
  let offset = held - input
  let droop = late - held
  echo "$side one_error_v = $&one_error"
  echo "$side two_error_v = $&two_error"
  echo "$side offset_v = $&offset"
  echo "$side droop_v = $&droop"
end
.endc

.end
