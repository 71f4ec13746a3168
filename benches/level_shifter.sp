* Mitlux level shifter, 1 MHz toggling into the integrate line's load

* supplies, analog from the corner and logic from its parameter
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* drive a kit buffer on dvdd from a 1 MHz clock with 5 ns edges through 50 Ohm
vclk clk_pin 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_pin clk 50
xdrive in clk dvdd 0 sg13g2_buf_1

* shift onto vdda and load both outputs like the integrate line of the channel
* The integrate line drives the steering swaps of both integrators, about 1 pF with its wire.
xshift in out outb dvdd vdda 0 level_shifter
cout out 0 1p
coutb outb 0 1p

.csparam half_in = {dvdd / 2}
.csparam half_out = {vdd / 2}
.csparam vdda_level = {vdd}

.control
save v(in) v(out) v(outb)
tran 2n 4u

* find the edges of the third clock period
let t_in_rise = 1e99
let t_in_fall = 1e99
let t_out_rise = 1e99
let t_out_fall = 1e99
let t_outb_fall = 1e99
let t_outb_rise = 1e99
meas tran t_in_rise when v(in)=$&half_in rise=3
meas tran t_in_fall when v(in)=$&half_in fall=3
meas tran t_out_rise when v(out)=$&half_out rise=3
meas tran t_out_fall when v(out)=$&half_out fall=3
meas tran t_outb_fall when v(outb)=$&half_out fall=3
meas tran t_outb_rise when v(outb)=$&half_out rise=3
if (t_in_rise > 1) or (t_in_fall > 1) or (t_out_rise > 1) or (t_out_fall > 1) or (t_outb_rise > 1) or (t_outb_fall > 1)
  echo "error: the shifter did not toggle both outputs three times"
  quit 1
end

* check the full swing of both outputs over the last period
let low_out = 1e99
let high_out = -1e99
let low_outb = 1e99
let high_outb = -1e99
meas tran low_out min v(out) from=3u to=4u
meas tran high_out max v(out) from=3u to=4u
meas tran low_outb min v(outb) from=3u to=4u
meas tran high_outb max v(outb) from=3u to=4u
let swing = min(high_out - low_out, high_outb - low_outb) / vdda_level

let rise_ns = (t_out_rise - t_in_rise) * 1e9
let fall_ns = (t_out_fall - t_in_fall) * 1e9
let skew_ns = abs(rise_ns - fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"
echo "swing_fraction = $&swing"
.endc

.end
