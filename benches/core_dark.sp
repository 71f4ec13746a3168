* Mitlux core dark rejection, 0 to 5 nA at full scale

* full-scale window, 128 us on 32 pF
.param window = 128u

.include benches/core_fixture.spice

* carry the supply ramp through at ss
* On Magic's netlist of the core, whose fingers are not merged, the ramp stopped at
* ss and -40 C on "timestep too small" at vdda once the diodes rested on the op-amp
* outputs through reset. A 1 TOhm shunt on every node and more transient iterations
* carry it through. The shunt draws about 1.5 pA from each summing node, the same on
* both, so it cancels in Vdiff.
.option rshunt=1e12 itl4=50

* light the lit diode at full scale
ilit pd_lit 0 {125n + 0}

* step the dark current from 0 to 5 nA inside the second frame's reset phase
.param dark_at = {frame_start + frame + 1.9u}
.csparam dark_at = {dark_at}
idarklit pd_lit 0 pwl(0 0 {dark_at} 0 {dark_at + 0.2u} {5n + 0})
idark pd_dark 0 pwl(0 0 {dark_at} 0 {dark_at + 0.2u} {5n + 0})

.control
let stop_time = sample_edge + frame + 0.5u
let stop_us = stop_time * 1e6
echo "Running two frames of the core, $&stop_us us"
save v(outp) v(outn) v(reset_lv)
tran 50n $&stop_time
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2

* check that the dark step falls inside the reset phase
let tframe = 1e99
meas tran tframe when v(reset_lv)=$&half_dvdd rise=1 td=20u
if (tframe > dark_at) or (tframe + 4u < dark_at + 0.2u)
  echo "error: the dark step is outside the reset phase"
  quit 1
end

* read the outputs at the end of each stop
let t1 = sample_edge
let t2 = sample_edge + frame
let v1 = 1e99
let v2 = 1e99
let cm1 = 1e99
let cm2 = 1e99
meas tran v1 find vdiff at=$&t1
meas tran v2 find vdiff at=$&t2
meas tran cm1 find vcommon at=$&t1
meas tran cm2 find vcommon at=$&t2
if (v1 > 1e98) or (v2 > 1e98) or (cm1 > 1e98) or (cm2 > 1e98)
  echo "error: outputs not read"
  quit 1
end

* check that the dark ramp reached the common mode, about 20 mV on 32 pF
let cm_shift = (cm2 - cm1) * 1000
if cm_shift < 10
  echo "error: the dark step moved the common mode by only $&cm_shift mV"
  quit 1
end

let shift = abs(v2 - v1) * 1000
echo "vdiff_dark0_v = $&v1"
echo "vdiff_dark_v = $&v2"
echo "shift_mv = $&shift"
echo "dark_cm_shift_mv = $&cm_shift"
.endc

.end
