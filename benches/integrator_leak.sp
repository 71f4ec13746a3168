* Mitlux integrator, zero-light drift over a 128 us window at 8 pF

.include benches/integrator_fixture.spice
.param banks_on=0

.control
save v(vint)
tran 20n 134u

* read vint as the window opens and as it closes
let opened = 1e99
let closed = 1e99
meas tran opened find v(vint) at=4u
meas tran closed find v(vint) at=131u
if (opened > 1e98) or (closed > 1e98)
  echo "error: vint not read"
  quit 1
end
let drift_mv = (closed - opened) * 1000
echo "vint_open_v = $&opened"
echo "drift_mv = $&drift_mv"
.endc

.end
