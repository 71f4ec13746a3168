* Mitlux hold droop over 100 us while the next window swings the hold inputs

* full-scale window, 128 us on 32 pF
.param window = 128u

.include benches/core_fixture.spice
.include benches/core_hold.spice

* light at full scale, raised to 4/3 of it inside the next reset phase
* The next window then ends its full-scale swing at the second read, 96 us after it opens,
* so the whole swing of the hold inputs falls between the two reads.
.param light_at = {frame_start + frame + 1.9u}
.csparam light_at = {light_at}
ilit pd_lit 0 pwl(0 {125n + 0} {light_at} {125n + 0} {light_at + 0.2u} {125n * 4 / 3})

.control
let stop_time = sample_edge + 104.5u
let stop_us = stop_time * 1e6
echo "Running one frame and 102 us of hold, $&stop_us us"
save v(out_p) v(out_n) v(track_lv) v(reset_lv)
tran 10n $&stop_time
let vdiff = v(out_p) - v(out_n)

* find the sample edge on the track line
let tedge = 1e99
meas tran tedge when v(track_lv)=$&half_dvdd fall=1
if tedge > 1
  echo "error: track never fell"
  quit 1
end
if abs(tedge - sample_edge) > 20e-9
  echo "error: the sample edge is at $&tedge"
  quit 1
end

* check the light step and the hold against the next frame
let tframe = 1e99
meas tran tframe when v(reset_lv)=$&half_dvdd rise=1 td=20u
if (tframe > light_at) or (tframe + 4u < light_at + 0.2u)
  echo "error: the light step is outside the reset phase"
  quit 1
end
let t_early = tedge + 2e-6
let t_late = tedge + 102e-6
if t_late > next_track
  echo "error: the next track starts before the last read"
  quit 1
end

* read Vdiff 2 us and 102 us after the edge
let early = 1e99
let late = 1e99
meas tran early find vdiff at=$&t_early
meas tran late find vdiff at=$&t_late
if (early > 1e98) or (late > 1e98)
  echo "error: Vdiff not read"
  quit 1
end

let droop_mv = 1e3 * abs(early - late)
echo "vdiff_held_v = $&early"
echo "droop_mv = $&droop_mv"
.endc

.end
