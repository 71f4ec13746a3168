* Mitlux model, the drawn core's capacitance and window-edge charges

.include ip/bias.spice
.include ip/level_shifter.spice
.include ip/integrator.spice
.include ip/s2d.spice
.include ip/core.spice
.include ip/sample_hold.spice

* One frame of 16 us after 5.5 us of reset, with every reading taken inside it. The
* window-edge charges come from the wiring of the drawn core as much as from its
* switches, so they are taken here and not from the integrator alone.
.param banks = 4
.param light = 0
.param reset_end = 5.5u
.param window_open = {reset_end}
.param window_close = {window_open + 16u}
.csparam window_open = {window_open}
.csparam window_close = {window_close}

* solve with the sparse solver
* With KLU, both integrator outputs of the extracted core ramped by 1.35 uV/us with
* no current in either summing node, which these single-ended readings would carry.
.option sparse

* supplies on from the start, with reset high, so the run starts from the operating
* point of reset
* A ramp from zero stopped at ss and -40 C on "timestep too small" at vdda in the
* second run, with and without a 1 TOhm shunt on every node.
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda 0.5
vdvdd dvdd_pin 0 {dvdd}
rdvdd dvdd_pin dvdd 0.5
vvcm vcm_pin 0 {1.5 + 0}
rvcm vcm_pin vcm 100
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* frame lines through the kit's buffers on dvdd and the channel's level shifters
* The lines change on one edge with 2 ns ramps into sg13g2_buf_1, as the sequencer's
* drive gives them. The charge of the window's open depends on the order of the reset
* and integrate edges at the core: with 5 ns edges through 50 Ohm, reset fell 0.1 ns
* before integrate rose instead of 0.5 ns after, and the opening step at 8 pF read
* 1.7 mV higher than in the channel.
vreset reset_a 0 pwl(0 {dvdd} {reset_end} {dvdd} {reset_end + 2n} 0)
xbufreset reset_lv reset_a dvdd 0 sg13g2_buf_1
vintegrate integrate_a 0 pwl(0 0 {window_open} 0 {window_open + 2n} {dvdd}
+ {window_close} {dvdd} {window_close + 2n} 0)
xbufintegrate integrate_lv integrate_a dvdd 0 sg13g2_buf_1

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

* estimated wire loads of the channel's switch lines, as in the core's fixture
cw_reset reset 0 300f
cw_resetb resetb 0 300f
cw_integrate integrate 0 300f
cw_integrateb integrateb 0 300f
cw_en1 en1 0 300f
cw_en1b en1b 0 300f
cw_en2 en2 0 300f
cw_en2b en2b 0 300f
cw_en3 en3 0 300f
cw_en3b en3b 0 300f

* the photodiodes, light on the lit one only, with 10 ns edges at light_on and light_off
.param light_on = 0
.param light_off = 1
ilit pd_lit 0 pwl(0 0 {light_on} 0 {light_on + 10n} {light} {light_off} {light} {light_off + 10n} 0)
cpdlit pd_lit 0 10p
cpddark pd_dark 0 10p

* the core, loaded by the hold in track
xcore pd_lit pd_dark vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b outp outn vbn vbp vbcn vbcp vdda 0 core
vtrack track 0 {vdd}
vtrackb trackb 0 0
xhold outp outn out_p out_n track trackb vbn vbp vbcn vbcp vdda 0 sample_hold
cloadp out_p 0 5p
cloadn out_n 0 5p

.control
save v(xcore.vint) v(xcore.vdvcm) v(vcm)
let t_settle = window_open - 0.1u
let t_first = window_open + 1u
let t_last = window_close - 1u
let t_stop = window_close + 2.5u
let ramp_span = t_last - t_first
let open_span = t_first - t_settle
let close_span = t_stop - t_last
echo "core open_span_s = $&open_span"
echo "core close_span_s = $&close_span"

* read both integrators of one run at the settle, window and stop times
* Every reading is a deviation from vcm, so the seven digits that meas keeps resolve it.
* The dark runs give each setting's edge charges, and the light runs, at the full scale
* of a 16 us window, the capacitance of 32 and 8 pF and what light on throughout leaves
* at both edges. The open runs, with the light on through reset and off 8 us after the
* open, give the open's share of that. Each run prints the time its light is on inside
* the window, from edge midpoints.
setplot const
foreach run 0 1 2 3 4 5 6 7
  alterparam light_on = 0
  alterparam light_off = 1
  let lit = window_close - window_open
  if $run = 0
    set active = dark32_active
    set replica = dark32_replica
    alterparam banks = 4
    alterparam light = 0
  end
  if $run = 1
    set active = dark24_active
    set replica = dark24_replica
    alterparam banks = 3
    alterparam light = 0
  end
  if $run = 2
    set active = dark16_active
    set replica = dark16_replica
    alterparam banks = 2
    alterparam light = 0
  end
  if $run = 3
    set active = dark8_active
    set replica = dark8_replica
    alterparam banks = 1
    alterparam light = 0
  end
  if $run = 4
    set active = full32_active
    set replica = full32_replica
    alterparam banks = 4
    alterparam light = 1u
  end
  if $run = 5
    set active = full8_active
    set replica = full8_replica
    alterparam banks = 1
    alterparam light = 250n
  end
  if $run = 6
    set active = open32_active
    set replica = open32_replica
    alterparam banks = 4
    alterparam light = 1u
    alterparam light_off = 13.5u
    let lit = 13.5u + 5n - window_open
  end
  if $run = 7
    set active = open8_active
    set replica = open8_replica
    alterparam banks = 1
    alterparam light = 250n
    alterparam light_off = 13.5u
    let lit = 13.5u + 5n - window_open
  end
  reset
  tran 20n 25u
  foreach side 0 1
    if $side = 0
      set label = $active
      let deviation = v(xcore.vint) - v(vcm)
    end
    if $side = 1
      set label = $replica
      let deviation = v(xcore.vdvcm) - v(vcm)
    end
    let settle_v = 1e99
    let first_v = 1e99
    let last_v = 1e99
    let stop_v = 1e99
    meas tran settle_v find deviation at=$&const.t_settle
    meas tran first_v find deviation at=$&const.t_first
    meas tran last_v find deviation at=$&const.t_last
    meas tran stop_v find deviation at=$&const.t_stop
    if (settle_v > 1e98) or (first_v > 1e98) or (last_v > 1e98) or (stop_v > 1e98)
      echo "error: run $label not read"
      quit 1
    end
    let open_step = first_v - settle_v
    let ramp = last_v - first_v
    let close_step = stop_v - last_v
    echo "$label ramp_span_s = $&const.ramp_span"
    echo "$label lit_s = $&const.lit"
    echo "$label settle_offset_v = $&settle_v"
    echo "$label open_step_v = $&open_step"
    echo "$label ramp_v = $&ramp"
    echo "$label close_step_v = $&close_step"
  end
  setplot const
end
.endc

.end
