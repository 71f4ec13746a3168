* Mitlux model, integrator ramps

.include ip/integrator.spice

.param banks = 4
.param light = 0
.param reset_end = 15.5u
.param window_open = {reset_end}
.param window = 128u
.param window_close = {window_open + window}
.csparam window_open = {window_open}

* supplies, vcm and bias
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm_pin 0 {1.5 + 0}
rvcm vcm_pin vcm 100
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* frame lines through the channel's level shifters, 5 ns edges through 50 Ohm
vreset reset_pin 0 pwl(0 {dvdd} {reset_end - 2.5n} {dvdd} {reset_end + 2.5n} 0)
rreset reset_pin reset_lv 50
vintegrate integrate_pin 0 pwl(0 0 {window_open - 2.5n} 0 {window_open + 2.5n} {dvdd}
+ {window_close - 2.5n} {dvdd} {window_close + 2.5n} 0)
rintegrate integrate_pin integrate_lv 50
* banks 1 to 3 selected in turn, so banks = 1 to 4 gives 8 to 32 pF
ven1 en1_pin 0 {dvdd * (banks > 1.5)}
ren1 en1_pin en1_lv 50
ven2 en2_pin 0 {dvdd * (banks > 2.5)}
ren2 en2_pin en2_lv 50
ven3 en3_pin 0 {dvdd * (banks > 3.5)}
ren3 en3_pin en3_lv 50
xlsreset reset_lv reset resetb dvdd vdda 0 level_shifter
xlsintegrate integrate_lv integrate integrateb dvdd vdda 0 level_shifter
xlsen1 en1_lv en1 en1b dvdd vdda 0 level_shifter
xlsen2 en2_lv en2 en2b dvdd vdda 0 level_shifter
xlsen3 en3_lv en3 en3b dvdd vdda 0 level_shifter

* integrator with its diode, loaded by the follower input
ilit pd 0 {light}
cpd pd 0 10p
xintegrator pd vint vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vbn vbp vbcn vbcp vdda 0 integrator
cfollower vint 0 0.4p

.control
save v(vint) v(vcm) v(vdda) v(xintegrator.sum)
let t_settle = window_open - 0.1u
let t_first = window_open + 1u
let open_span = t_first - t_settle
let close_span = 3.5u
echo "deck open_span_s = $&open_span"
echo "deck close_span_s = $&close_span"

* read one run at the settle, window and stop times
* Every reading is a deviation from vcm, or from vdda for the swing, so the seven
* digits that meas keeps resolve the dark ramp and the steps. Absolute voltages near
* 2 V would be quantised at 1 uV.
setplot const
let settle_v = 0
let first_v = 0
let last_v = 0
let stop_v = 0
let sum_v = 0
let top_v = 0
* The dark runs give the leak over a window of 128 us, and the light runs, at the full
* scale of a window of 16 us, the input error at 32 and 8 pF. The drawn core's deck
* gives the capacitance and the window's edges.
foreach run 0 1 2 3 4
  if $run = 0
    set name = dark32
    alterparam banks = 4
    alterparam light = 0
    alterparam window = 128u
    let window = 128u
  end
  if $run = 1
    set name = dark8
    alterparam banks = 1
    alterparam light = 0
    alterparam window = 128u
    let window = 128u
  end
  if $run = 2
    set name = full32
    alterparam banks = 4
    alterparam light = 1u
    alterparam window = 16u
    let window = 16u
  end
  if $run = 3
    set name = full8
    alterparam banks = 1
    alterparam light = 250n
    alterparam window = 16u
    let window = 16u
  end
  if $run = 4
    * eight times full scale at 8 pF, so vint stops at the op-amp's swing early on
    set name = top8
    alterparam banks = 1
    alterparam light = 2u
    alterparam window = 16u
    let window = 16u
  end
  let t_last = window_open + window - 1u
  let t_stop = t_last + close_span
  let t_end = t_stop + 0.5u
  let ramp_span = t_last - t_first
  echo "$name ramp_span_s = $&ramp_span"
  reset
  tran 20n $&t_end
  let deviation = v(vint) - v(vcm)
  let sum_deviation = v(vcm) - v(xintegrator.sum)
  let headroom = v(vdda) - v(vint)
  let settle_v = 1e99
  let first_v = 1e99
  let last_v = 1e99
  let stop_v = 1e99
  let sum_v = 1e99
  let top_v = 1e99
  meas tran settle_v find deviation at=$&const.t_settle
  meas tran first_v find deviation at=$&const.t_first
  meas tran last_v find deviation at=$&const.t_last
  meas tran stop_v find deviation at=$&const.t_stop
  meas tran sum_v avg sum_deviation from=$&const.t_first to=$&const.t_last
  meas tran top_v find headroom at=$&const.t_last
  if (settle_v > 1e98) or (first_v > 1e98) or (last_v > 1e98) or (stop_v > 1e98) or (sum_v > 1e98) or (top_v > 1e98)
    echo "error: run $name not read"
    quit 1
  end

  let open_step = first_v - settle_v
  let ramp = last_v - first_v
  let close_step = stop_v - last_v
  echo "$name settle_offset_v = $&settle_v"
  echo "$name open_step_v = $&open_step"
  echo "$name ramp_v = $&ramp"
  echo "$name close_step_v = $&close_step"
  echo "$name sum_error_v = $&sum_v"
  echo "$name headroom_v = $&top_v"
  setplot const
end
.endc

.end
