* Mitlux over-range recovery, one frame at four times full scale, then two at full scale

.include benches/channel_fixture.spice

* step the light from 500 nA to 125 nA inside the second frame's reset phase
ilit pd_lit 0 pwl(0 {500n + 0} 154.4u {500n + 0} 154.6u {125n + 0})

.control
echo "Running three frames, 442 us"
save v(out_p) v(out_n) v(valid) v(reset_lv)
tran 50n 442u
let vdiff = v(out_p) - v(out_n)

* check that the light step falls inside the reset phase
let tframe = 1e99
meas tran tframe when v(reset_lv)=$&half_dvdd rise=1 td=20u
if (tframe > 154.4u) or (tframe + 4u < 154.6u)
  echo "error: the light step is outside the reset phase"
  quit 1
end

* read Vdiff at the valid edge of each frame
let reading = vector(3)
let k = 0
while k < 3
  let edge = k + 1
  let tvalid = 1e99
  meas tran tvalid when v(valid)=$&half_dvdd rise=$&edge
  if tvalid > 1
    echo "error: valid edge $&edge missing"
    quit 1
  end
  if abs(tvalid - (153.5e-6 + 142e-6 * k)) > 20e-9
    echo "error: valid edge $&edge at $&tvalid is outside frame $&k"
    quit 1
  end
  let vk = 1e99
  meas tran vk find vdiff at=$&tvalid
  if vk > 1e98
    echo "error: Vdiff not read in frame $&k"
    quit 1
  end
  let reading[k] = vk
  let k = k + 1
end

let over = reading[0]
let first = reading[1]
let second = reading[2]
let recovery = abs(second - first) * 1000
echo "vdiff_overrange_v = $&over"
echo "vdiff_first_fs_v = $&first"
echo "vdiff_second_fs_v = $&second"
echo "recovery_mv = $&recovery"
.endc

.end
