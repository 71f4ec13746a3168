* Mitlux noise at zero light, window and hold paths from 1 Hz plus reset and steering kT/C

.include benches/loop_fixture.spice

* read the temperature for the kT/C terms
btemp temp_node 0 v = temper

.control
setplot const
let cf = 32p
let cdiode = 10p
let cpark = 8p
let boltzmann = 1.380649e-23

* Stop the sampled noise at the switch edge. The level-shifted gate falls in about
* 5 ns, which freezes what lies below about 1 / (2 x 5 ns). The diode's steering
* switch (264 Ohm on 10 pF at tt, a noise band of 95 MHz) is no tighter, so the diode
* takes the edge. The parking capacitor's switch (527 Ohm on 8 pF, 59 MHz) is.
set edge_hz = 100meg
set park_edge_hz = 60meg

* Start the frozen op-amp noise at 1 / 128 us. Slower noise is common to all the
* moves of a frame and is counted with the integrator op-amps' flicker at the
* frame's gain.
set frame_hz = 7.8k

* integrate at 32 pF with the hold in track and no light
alterparam reset_on = 0
alterparam integrate_on = 1
alterparam banks_on = 1
alterparam vint_rise = 0

* measure the window's noise gain, vint over the summing node with the loop driven
* at the op-amp output, and from it the rest of the summing node's capacitance
alterparam light_ac = 0
alterparam vi1 = 1
reset
ac lin 1 1k 1k
setplot ac1
strcmp other $curplot ac1
if $other ne 0
  echo "error: no ac1 plot, the gain analysis gave no result"
  quit 1
end
let window_gain = mag(v(vint) / v(suma))
echo "flicker_gain_window = $&window_gain"
setplot const
let frame_gain = 1 + (cdiode + cpark) / cf
echo "flicker_gain_frame = $&frame_gain"
let cin = (ac1.window_gain - 1) * cf - cdiode
let cin_pf = cin * 1e12
echo "summing_node_cin_pf = $&cin_pf"
if (cin < 0) or (cin > 10p)
  echo "error: the summing node's own capacitance is outside 0 to 10 pF"
  quit 1
end
let csum = cf + cpark + cin
alterparam vi1 = 0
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
let reset_each = sqrt(boltzmann * kelvin * csum) / cf
let reset_uv = sqrt(8) * reset_each * 1e6
echo "reset_ktc_uv = $&reset_uv"

* add kT C for each of the four steering moves of a window
* Each referred to vint through Cf, to Vdiff times 2, two integrators uncorrelated.
let open_park_uv = sqrt(8 * boltzmann * kelvin * cpark) / cf * 1e6
let open_diode_uv = sqrt(8 * boltzmann * kelvin * cdiode) / cf * 1e6
let close_diode_uv = sqrt(8 * boltzmann * kelvin * cdiode) / cf * 1e6
let close_park_uv = sqrt(8 * boltzmann * kelvin * cpark) / cf * 1e6
echo "steer_open_park_leaves_uv = $&open_park_uv"
echo "steer_open_diode_joins_uv = $&open_diode_uv"
echo "steer_close_diode_leaves_uv = $&close_diode_uv"
echo "steer_close_park_joins_uv = $&close_park_uv"

* integrate the output noise from 1 Hz, writing every contribution for the post script
set sqrnoise
noise v(out_p, out_n) ilit dec 20 1 1g 1
setplot noise2
strcmp other $curplot noise2
if $other ne 0
  echo "error: no noise2 plot, the analysis above gave no result"
  quit 1
end
print all > noise_totals.txt
let window_uv = sqrt(onoise_total) * 1e6
echo "window_hold_uv = $&window_uv"

* repeat from 7.8 kHz, for the flicker share
noise v(out_p, out_n) ilit dec 20 7.8k 1g
setplot noise4
strcmp other $curplot noise4
if $other ne 0
  echo "error: no noise4 plot, the analysis above gave no result"
  quit 1
end
let from_7k8_uv = sqrt(onoise_total) * 1e6
echo "from_7k8_uv = $&from_7k8_uv"

* take the summing-node noise frozen when the diode leaves
noise v(suma) ilit dec 20 $frame_hz $edge_hz
setplot noise6
strcmp other $curplot noise6
if $other ne 0
  echo "error: no noise6 plot, the analysis above gave no result"
  quit 1
end
let sum_integrate_uv = sqrt(onoise_total) * 1e6
let frozen_diode_uv = sqrt(8) * sum_integrate_uv * const.cdiode / const.cf
echo "sum_integrate_uv = $&sum_integrate_uv"
echo "frozen_diode_uv = $&frozen_diode_uv"

* cross-check the diode leaving with the noise on its own plate
noise v(pd_lit) ilit dec 20 $frame_hz $edge_hz
setplot noise8
strcmp other $curplot noise8
if $other ne 0
  echo "error: no noise8 plot, the analysis above gave no result"
  quit 1
end
let check_uv = sqrt(8) * sqrt(onoise_total) * const.cdiode / const.cf * 1e6
echo "steer_diode_leaves_check_uv = $&check_uv"

* cross-check the parking capacitor joining with its plate held at vcm
noise v(xarraya.park) ilit dec 20 1 $edge_hz
setplot noise10
strcmp other $curplot noise10
if $other ne 0
  echo "error: no noise10 plot, the analysis above gave no result"
  quit 1
end
let check_uv = sqrt(8) * sqrt(onoise_total) * const.cpark / const.cf * 1e6
echo "steer_park_joins_check_uv = $&check_uv"

* park the diode at 32 pF
alterparam integrate_on = 0
reset
let offset_mv = 1e99
op
let offset_mv = (v(vint) - v(vcm)) * 1000
echo "parked_vint_offset_mv = $&offset_mv"
if abs(offset_mv) > 10
  echo "error: vint is not within 10 mV of vcm when parked"
  quit 1
end

* take the summing-node noise frozen when the parking capacitor leaves
noise v(suma) ilit dec 20 $frame_hz $park_edge_hz
setplot noise12
strcmp other $curplot noise12
if $other ne 0
  echo "error: no noise12 plot, the analysis above gave no result"
  quit 1
end
let sum_parked_uv = sqrt(onoise_total) * 1e6
let frozen_park_uv = sqrt(8) * sum_parked_uv * const.cpark / const.cf
echo "sum_parked_uv = $&sum_parked_uv"
echo "frozen_park_uv = $&frozen_park_uv"

* cross-check the parking capacitor leaving with the noise on its own plate
noise v(xarraya.park) ilit dec 20 $frame_hz $park_edge_hz
setplot noise14
strcmp other $curplot noise14
if $other ne 0
  echo "error: no noise14 plot, the analysis above gave no result"
  quit 1
end
let check_uv = sqrt(8) * sqrt(onoise_total) * const.cpark / const.cf * 1e6
echo "steer_park_leaves_check_uv = $&check_uv"

* cross-check the diode joining with its plate held at vcm
noise v(pd_lit) ilit dec 20 1 $edge_hz
setplot noise16
strcmp other $curplot noise16
if $other ne 0
  echo "error: no noise16 plot, the analysis above gave no result"
  quit 1
end
let check_uv = sqrt(8) * sqrt(onoise_total) * const.cdiode / const.cf * 1e6
echo "steer_diode_joins_check_uv = $&check_uv"

* cross-check the reset term with .noise of the summing node in reset up to the edge
* The noise frozen on the summing node appears at vint times (Cpark + Cin) / Cf
* once reset opens.
setplot const
alterparam reset_on = 1
reset
noise v(suma) ilit dec 20 1 $edge_hz
setplot noise18
strcmp other $curplot noise18
if $other ne 0
  echo "error: no noise18 plot, the analysis above gave no result"
  quit 1
end
let reset_state_uv = sqrt(onoise_total) * 1e6
let reset_check_uv = sqrt(8) * reset_state_uv * (const.csum - const.cf) / const.cf
echo "reset_state_uv = $&reset_state_uv"
echo "reset_check_uv = $&reset_check_uv"
.endc

.end
