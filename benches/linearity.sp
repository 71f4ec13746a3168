* Mitlux linearity, eight frames from 2 to 100 percent of full scale

.include benches/channel_fixture.spice

* step the light inside each reset phase, 2 5 10 20 40 60 80 100 percent of 125 nA
ilit pd_lit 0 pwl(0 {2.5n + 0}
+ 154.4u {2.5n + 0} 154.6u {6.25n + 0}
+ 296.4u {6.25n + 0} 296.6u {12.5n + 0}
+ 438.4u {12.5n + 0} 438.6u {25n + 0}
+ 580.4u {25n + 0} 580.6u {50n + 0}
+ 722.4u {50n + 0} 722.6u {75n + 0}
+ 864.4u {75n + 0} 864.6u {100n + 0}
+ 1006.4u {100n + 0} 1006.6u {125n + 0})

.control
save v(out_p) v(out_n) v(valid) v(reset_lv)
tran 50n 1152u
let vdiff = v(out_p) - v(out_n)

* read Vdiff at the valid edge of each frame
let level = vector(8)
let level[0] = 2
let level[1] = 5
let level[2] = 10
let level[3] = 20
let level[4] = 40
let level[5] = 60
let level[6] = 80
let level[7] = 100
let reading = vector(8)
let k = 0
while k < 8
  let edge = k + 1
  let tk = 1e99
  meas tran tk when v(valid)=$&half_dvdd rise=$&edge
  if tk > 1
    echo "error: valid edge $&edge missing"
    quit 1
  end
  let vk = 1e99
  meas tran vk find vdiff at=$&tk
  if vk > 1e98
    echo "error: Vdiff not read at edge $&edge"
    quit 1
  end
  let reading[k] = vk
  echo "vdiff_frame{$&edge}_v = $&vk"
  let k = k + 1
end

* check that every light step falls inside a reset phase
let k = 1
while k < 8
  let tframe = 1e99
  meas tran tframe when v(reset_lv)=$&half_dvdd rise=$&k td=20u
  let tstep = 12.4u + 142u * k
  if (tframe > tstep) or (tframe + 4u < tstep + 0.2u)
    echo "error: light step $&k is outside the reset phase"
    quit 1
  end
  let k = k + 1
end

* fit the endpoint line through 2 and 100 percent, INL in percent of the 100 percent Vdiff
let slope = (reading[7] - reading[0]) / (level[7] - level[0])
let line = reading[0] + slope * (level - level[0])
let error_pct = (reading - line) / reading[7] * 100
let inl = vecmax(abs(error_pct))
echo "inl_pct = $&inl"
.endc

.end
