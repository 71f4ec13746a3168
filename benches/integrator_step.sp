* Mitlux integrator, small-step cross-check of the integrating phase margin

.include benches/integrator_fixture.spice

* step the op-amp's + input by 1 mV 3 us into the window
* A charge step on the diode would not serve, because its feedforward through Cf
* adds a right-half-plane zero near the crossover that the loop gain does not hold.

.control
setplot const
let pm_32p = 0
let pm_8p = 0
let baseline = 0
save v(vint)

* step at 32 pF, then at 8 pF
* Each step is taken against the same run without it, because the summing
* node's leakage ramps vint by several uV per us at 125 C.
foreach banks 1 0
  alterparam banks_on = $banks
  alterparam step = 0
  reset
  tran 1n 12u
  linearize v(vint)
  let const.baseline = v(vint)
  alterparam step = 1m
  reset
  tran 1n 12u
  linearize v(vint)
  let response = v(vint) - const.baseline

  * read the step and its peak
  let before = 1e99
  let peak = 1e99
  let final = 1e99
  meas tran before find response at=5.9u
  meas tran peak max response from=6u to=9u
  meas tran final find response at=11.9u
  if (before > 1e98) or (peak > 1e98) or (final > 1e98)
    echo "error: step not read at banks_on = $banks"
    quit 1
  end
  let step_mv = (final - before) * 1000
  if step_mv < 1.2
    echo "error: no step at banks_on = $banks"
    quit 1
  end

  * take the phase margin of the equivalent second-order loop from the overshoot
  * A step with no overshoot reads 76 degrees, which is then only a lower bound.
  let overshoot = max((peak - final) / (final - before), 1e-9)
  let zeta = min(-ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2), 1)
  let pm = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
  let overshoot_pct = overshoot * 100
  echo "banks $banks step_mv = $&step_mv overshoot_pct = $&overshoot_pct pm_step_deg = $&pm"
  if $banks = 1
    let const.pm_32p = pm
  else
    let const.pm_8p = pm
  end
end
let pm_32p = const.pm_32p
let pm_8p = const.pm_8p
echo "pm_step_32p_deg = $&pm_32p"
echo "pm_step_8p_deg = $&pm_8p"
.endc

.end
