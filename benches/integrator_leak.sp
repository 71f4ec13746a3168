* Mitlux integrator, zero-light leak of a summing node at 8 pF over a 128 us window

.include benches/integrator_fixture.spice
.param banks_on=0

* test current drawn from the diode pin, off in the dark run
itest pd 0 0

.control
save v(vint) v(vcm)

* run dark, reading vint 1 us after the window opens and as it reaches 128 us
tran 20n 134u
let dev = v(vint) - v(vcm)
let level = 1e99
let opened = 1e99
let closed = 1e99
meas tran level find v(vint) at=4u
meas tran opened find dev at=4u
meas tran closed find dev at=131u
if (level > 1e98) or (opened > 1e98) or (closed > 1e98)
  echo "error: vint not read in the dark run"
  quit 1
end
let drift = closed - opened
set vint_open = "$&level"
set dark_drift = "$&drift"

* run again with 1 nA drawn from the diode pin
* Its ramp gives the effective capacitance of the integrator at this corner.
alter itest dc = 1n
tran 20n 134u
let dev = v(vint) - v(vcm)
let opened = 1e99
let closed = 1e99
meas tran opened find dev at=4u
meas tran closed find dev at=131u
if (opened > 1e98) or (closed > 1e98)
  echo "error: vint not read in the test-current run"
  quit 1
end
let ramp = closed - opened - $dark_drift
if ramp < 5m
  echo "error: 1 nA moved vint by only $&ramp V"
  quit 1
end

* convert the dark drift to a current, positive into the summing node
let ceff = 1n * 127u / ramp
let leak_pa = -1n * $dark_drift / ramp * 1e12
let drift_mv = $dark_drift * 1000
let ceff_pf = ceff * 1e12
echo "vint_open_v = $vint_open"
echo "drift_mv = $&drift_mv"
echo "ceff_pf = $&ceff_pf"
echo "leak_pa = $&leak_pa"
.endc

.end
