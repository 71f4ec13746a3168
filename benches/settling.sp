* Mitlux hold settling after the sample edge, driven from the core

* short window, 16 us on 32 pF with 1 uA of light for full scale
.param window = 16u

.include benches/core_fixture.spice
.include benches/core_hold.spice

ilit pd_lit 0 {1u + 0}

.control
let stop_time = sample_edge + 12.5u
let stop_us = stop_time * 1e6
echo "Running one frame and the next reset and window, $&stop_us us"
save v(out_p) v(out_n) v(outp) v(outn) v(track_lv)
tran 10n $&stop_time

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

* check that the hold still holds at the last read
let t_early = tedge + 2e-6
let t_late = tedge + 10e-6
if t_late > next_track
  echo "error: the next track starts before the last read"
  quit 1
end

* read the hold inputs at the edge and the outputs 2 us and 10 us after it
let in_p = 1e99
let in_n = 1e99
let early_p = 1e99
let early_n = 1e99
let late_p = 1e99
let late_n = 1e99
meas tran in_p find v(outp) at=$&tedge
meas tran in_n find v(outn) at=$&tedge
meas tran early_p find v(out_p) at=$&t_early
meas tran early_n find v(out_n) at=$&t_early
meas tran late_p find v(out_p) at=$&t_late
meas tran late_n find v(out_n) at=$&t_late
if (in_p > 1e98) or (in_n > 1e98) or (early_p > 1e98) or (early_n > 1e98) or (late_p > 1e98) or (late_n > 1e98)
  echo "error: held outputs not read"
  quit 1
end

* judge the early read against the late one and against the hold input at the edge
let drift_mv = 1e3 * max(abs(early_p - late_p), abs(early_n - late_n))
let held_p_error_mv = 1e3 * (early_p - in_p)
let held_n_error_mv = 1e3 * (early_n - in_n)
let input_error_mv = max(abs(held_p_error_mv), abs(held_n_error_mv))
let error_mv = max(drift_mv, input_error_mv)
echo "held_p_v = $&early_p"
echo "held_n_v = $&early_n"
echo "held_p_error_mv = $&held_p_error_mv"
echo "held_n_error_mv = $&held_n_error_mv"
echo "drift_mv = $&drift_mv"
echo "input_error_mv = $&input_error_mv"
echo "error_mv = $&error_mv"
.endc

.end
