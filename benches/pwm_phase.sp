* Mitlux PWM light at four phases in the window

.include benches/channel_fixture.spice

* PWM light, 1.25 uA for 12.8 us (10 percent of 128 us), 10 ns edges centred on the pulse ends
* The 142 us frame is not a multiple of the 128 us period, so the phase of the light is set afresh in every frame.
* frame 0: middle of the window (15.5 to 143.5 us)
* frame 1: ending at the close (285.5 us)
* frame 2: one period apart across both edges (299.5 and 427.5 us), 6.4 us inside at each
* frame 3: starting at the open (441.5 us)
ilit pd_lit 0 pwl(0 0
+ 73.095u 0 73.105u {1.25u + 0} 85.895u {1.25u + 0} 85.905u 0
+ 272.695u 0 272.705u {1.25u + 0} 285.495u {1.25u + 0} 285.505u 0
+ 293.095u 0 293.105u {1.25u + 0} 305.895u {1.25u + 0} 305.905u 0
+ 421.095u 0 421.105u {1.25u + 0} 433.895u {1.25u + 0} 433.905u 0
+ 441.495u 0 441.505u {1.25u + 0} 454.295u {1.25u + 0} 454.305u 0)

.control
echo "Running four frames of PWM light, 582 us"
save v(out_p) v(out_n) v(valid) v(integrate_lv)
tran 50n 582u
let vdiff = v(out_p) - v(out_n)

* check every window edge against the frame
echo "Checking the window edges"
let k = 0
while k < 4
  let edge = k + 1
  let topen = 1e99
  let tclose = 1e99
  meas tran topen when v(integrate_lv)=$&half_dvdd rise=$&edge td=10u
  meas tran tclose when v(integrate_lv)=$&half_dvdd fall=$&edge td=10u
  if (topen > 1) or (tclose > 1)
    echo "error: window $&k not found on integrate"
    quit 1
  end
  let open_error = abs(topen - (15.5e-6 + 142e-6 * k))
  let close_error = abs(tclose - (143.5e-6 + 142e-6 * k))
  if (open_error > 20e-9) or (close_error > 20e-9)
    echo "error: window $&k opens at $&topen and closes at $&tclose"
    quit 1
  end
  let k = k + 1
end

* read Vdiff at the valid edge of each frame
echo "Reading the four frames"
let reading = vector(4)
let k = 0
while k < 4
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

* compare each phase with the pulse mid-window
let mid = reading[0]
let at_close = reading[1]
let split = reading[2]
let at_open = reading[3]
let phase_error = vecmax(abs(reading - mid)) / mid * 100
echo "vdiff_mid_window_v = $&mid"
echo "vdiff_end_at_close_v = $&at_close"
echo "vdiff_split_v = $&split"
echo "vdiff_start_at_open_v = $&at_open"
echo "phase_error_pct = $&phase_error"
.endc

.end
