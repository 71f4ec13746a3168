* Mitlux model, integrator ramps

.include ip/integrator.spice

.param banks_on = 1
.param light = 0
.param reset_end = 15.5u
.param window_open = {reset_end}
.param window_close = 143.5u
.csparam window_open = {window_open}
.csparam window_close = {window_close}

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
ven en_pin 0 {dvdd * banks_on}
ren en_pin en_lv 50
xlsreset reset_lv reset resetb dvdd vdda 0 level_shifter
xlsintegrate integrate_lv integrate integrateb dvdd vdda 0 level_shifter
xlsen en_lv en enb dvdd vdda 0 level_shifter

* integrator with its diode, loaded by the follower input
ilit pd 0 {light}
cpd pd 0 10p
xintegrator pd vint vcm reset resetb integrate integrateb en enb en enb en enb vbn vbp vbcn vbcp vdda 0 integrator
cfollower vint 0 0.4p

.control
save v(vint) v(vcm) v(xintegrator.sum)
let t_settle = window_open - 0.1u
let t_first = window_open + 1u
let t_last = window_close - 1u
let t_stop = window_close + 2.5u

* read one run at the settle, window and stop times
setplot const
let vcm_v = 0
let settle_v = 0
let first_v = 0
let last_v = 0
let stop_v = 0
let sum_v = 0
foreach run 0 1 2
  if $run = 0
    set name = dark
    alterparam banks_on = 1
    alterparam light = 0
  end
  if $run = 1
    set name = full32
    alterparam banks_on = 1
    alterparam light = 125n
  end
  if $run = 2
    set name = full8
    alterparam banks_on = 0
    alterparam light = 31.25n
  end
  reset
  tran 20n 146.5u
  let vcm_v = 1e99
  let settle_v = 1e99
  let first_v = 1e99
  let last_v = 1e99
  let stop_v = 1e99
  let sum_v = 1e99
  meas tran vcm_v find v(vcm) at=$&const.t_settle
  meas tran settle_v find v(vint) at=$&const.t_settle
  meas tran first_v find v(vint) at=$&const.t_first
  meas tran last_v find v(vint) at=$&const.t_last
  meas tran stop_v find v(vint) at=$&const.t_stop
  meas tran sum_v avg v(xintegrator.sum) from=$&const.t_first to=$&const.t_last
  if (vcm_v > 1e98) or (settle_v > 1e98) or (first_v > 1e98) or (last_v > 1e98) or (stop_v > 1e98) or (sum_v > 1e98)
    echo "error: run $name not read"
    quit 1
  end

  * print differences, since echo keeps six digits
  let settle_offset = settle_v - vcm_v
  let open_step = first_v - settle_v
  let ramp = last_v - first_v
  let close_step = stop_v - last_v
  let sum_error = vcm_v - sum_v
  echo "$name settle_offset_v = $&settle_offset"
  echo "$name open_step_v = $&open_step"
  echo "$name ramp_v = $&ramp"
  echo "$name close_step_v = $&close_step"
  echo "$name sum_error_v = $&sum_error"
  setplot const
end
.endc

.end
