* Dark-step measurement at full scale, shared by the dark benches

.include benches/channel_fixture.spice

* light the lit diode at full scale
ilit pd_lit 0 {125n + 0}

* step the dark current from 0 to dark_step inside the second frame's reset phase
idarklit pd_lit 0 pwl(0 0 154.4u 0 154.6u {dark_step + 0})
idark pd_dark 0 pwl(0 0 154.4u 0 154.6u {dark_step + 0})

.control
save v(out_p) v(out_n) v(valid) v(reset_lv)
tran 50n 298u
let vdiff = v(out_p) - v(out_n)

* read Vdiff at the valid edges of both frames
let t1 = 1e99
let t2 = 1e99
meas tran t1 when v(valid)=$&half_dvdd rise=1
meas tran t2 when v(valid)=$&half_dvdd rise=2
if (t1 > 1) or (t2 > 1)
  echo "error: valid did not rise twice"
  quit 1
end
let v1 = 1e99
let v2 = 1e99
meas tran v1 find vdiff at=$&t1
meas tran v2 find vdiff at=$&t2
if (v1 > 1e98) or (v2 > 1e98)
  echo "error: Vdiff not read"
  quit 1
end

* check that the dark step falls inside the reset phase
let tframe = 1e99
meas tran tframe when v(reset_lv)=$&half_dvdd rise=1 td=20u
if (tframe > 154.4u) or (tframe + 4u < 154.6u)
  echo "error: the dark step is outside the reset phase"
  quit 1
end

let shift = abs(v2 - v1) * 1000
echo "vdiff_dark0_v = $&v1"
echo "vdiff_dark_v = $&v2"
echo "shift_mv = $&shift"
.endc

.end
