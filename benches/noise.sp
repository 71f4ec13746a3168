* Mitlux noise at zero light, window and hold paths from 1 Hz plus reset and steering kT/C

.include benches/loop_fixture.spice

* read the temperature for the kT/C terms
btemp temp_node 0 v = temper

* integrate at 32 pF with the hold in track and no light
.control
setplot const
let cf = 32p
let cdiode = 10p
let cpark = 8p
let cin = 1p
let csum = cf + cpark + cin

alterparam reset_on = 0
alterparam integrate_on = 1
alterparam banks_on = 1
alterparam vint_rise = 0
alterparam light_ac = 1
reset

* check the operating point
let offset_mv = 1e99
op
let offset_mv = (v(vint) - v(vcm)) * 1000
echo "vint_offset_mv = $&offset_mv"
if abs(offset_mv) > 10
  echo "error: vint is not within 10 mV of vcm at the operating point"
  quit 1
end
let kelvin = v(temp_node) + 273.15

* add the reset noise of each integrator, kT (Cf + Cpark + Cin) on the summing node
* The diode is parked during reset, so the parking capacitor stands in its place.
* Cin is taken as 1 pF, above the op-amp's gate capacitance at the summing node.
let boltzmann = 1.380649e-23
let reset_each = sqrt(boltzmann * kelvin * csum) / cf
let reset_uv = sqrt(8) * reset_each * 1e6
echo "reset_ktc_uv = $&reset_uv"

* add the steering noise, kT Cd frozen on the diode when the window opens
* and kT Cpark frozen on the parking capacitor when it closes
let steering_each = sqrt(boltzmann * kelvin * (cdiode + cpark)) / cf
let steering_uv = sqrt(8) * steering_each * 1e6
echo "steering_ktc_uv = $&steering_uv"

* integrate the output noise from 1 Hz, writing every contribution for the post script
set sqrnoise
noise v(out_p, out_n) ilit dec 20 1 1g 1
setplot noise2
print all > noise_totals.txt
let window_uv = sqrt(onoise_total) * 1e6
echo "window_hold_uv = $&window_uv"

* repeat from 7.8 kHz, for the flicker share
noise v(out_p, out_n) ilit dec 20 7.8k 1g
setplot noise4
let from_7k8_uv = sqrt(onoise_total) * 1e6
echo "from_7k8_uv = $&from_7k8_uv"

* cross-check the reset term with .noise of the summing node in reset over all frequencies
* The noise frozen on the summing node appears at vint times (Cpark + Cin) / Cf
* once reset opens.
alterparam reset_on = 1
alterparam integrate_on = 0
reset
noise v(suma) ilit dec 20 1 10g
setplot noise6
let reset_state_uv = sqrt(onoise_total) * 1e6
let reset_vint_uv = reset_state_uv * (const.csum - const.cf) / const.cf
echo "reset_state_uv = $&reset_state_uv"
echo "reset_vint_uv = $&reset_vint_uv"
.endc

.end
