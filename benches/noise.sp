* Mitlux noise at zero light, window and hold paths from 1 Hz plus the charges a frame freezes

.include benches/loop_fixture.spice

* read the temperature for the kT/C terms
btemp temp_node 0 v = temper

* What a frame freezes, per integrator
* Reset falls on the edge at which the window opens. Reset freezes the charge of the
* summing node (Cf, the parking capacitor and the node's own capacitance Cin) with
* kT (Cf + Cpark + Cin), and the op-amp noise on it. The diode rests on the op-amp
* output through reset, so it joins at the summing node's level with its own kT/Cd
* from xdparkn and xdrestn. As the window closes the diode leaves with kT/Cd from
* xsteern and the op-amp noise on the summing node.
* The parking capacitor's plate floats through the window and gives back at the close
* the charge it took at the open, noise included, so its switch adds no term. If that
* switch opens before the reset switch, it holds kT Cpark and reset freezes
* kT (Cf + Cin), which is the same sum.
*
* Op-amp noise on the summing node reaches vint with weights of
* -(Cin + Cpark + Cd) / Cf at reset, Cd / Cf at the close and 1 + (Cin + Cpark) / Cf at
* the sample. They add up to 1, so a slow offset passes at unity gain. Above
* 1 / 128 us the three samples are uncorrelated. The sample is the window's .noise,
* whose gain 1 + (Cd + Cin) / Cf is slightly higher, and the other two are the op-amp's
* own devices in .noise of the charge each edge freezes. Flicker is left out of those
* two and counted once, from the window's .noise, at the bound of the frame's gain.

* charge probes, in Vdiff of both integrators
* Each probe is the charge that an edge freezes, over Cf and times sqrt(8) (vint to
* Vdiff is 2, and the two integrators add in power), so .noise of a probe gives every
* device's share of that term. The control block sets the capacitances.
* A deselected bank sits between vint and vcm, outside the summing node, so its
* charge counts only where probe_extra is 1.
.param probe_cf=32p probe_extra=1 probe_cpark=8p probe_cdiode=10p probe_cin=1p
bprobenode probe_node 0 v = {sqrt(8) / probe_cf} * ({probe_cf / (1 + 3 * probe_extra)} * (v(xarraya.bank0) - v(vint) + {probe_extra} * (v(xarraya.bank1) + v(xarraya.bank2) + v(xarraya.bank3) - 3 * v(vint))) + {probe_cpark} * (v(xarraya.park) - v(vcm)) + {probe_cin} * v(suma))
bprobewindow probe_window 0 v = v(probe_node) + {sqrt(8) * probe_cdiode / probe_cf} * v(pd_lit)
bprobediode probe_diode 0 v = {sqrt(8) * probe_cdiode / probe_cf} * v(pd_lit)
bprobesum probe_sum 0 v = {sqrt(8) * probe_cdiode / probe_cf} * v(suma)

* capacitor setting: every bank, 32 pF, or bank 0 alone, 8 pF with noise_banks = 0
* The row's run is at 32 pF. The model bench runs both settings for its reading noise.
.param noise_banks = 1
.csparam noise_banks = {noise_banks}

.control
setplot const
if (noise_banks <> 0) and (noise_banks <> 1)
  echo "error: noise_banks is $&noise_banks, not 0 or 1"
  quit 1
end
let cf = 8p + 24p * noise_banks
let cf_pf = cf * 1e12
echo "setting_cf_pf = $&cf_pf"
let cdiode = 10p
let cpark = 8p
let boltzmann = 1.380649e-23

* Stop the frozen noise at the switch edge. The level-shifted gate falls in about
* 5 ns, which freezes what lies below about 1 / (2 x 5 ns).
set edge_hz = 100meg

* Start the frozen noise at 1 / 128 us. Slower noise reaches the three samples of a
* frame alike and is counted with the integrator op-amps' flicker.
set frame_hz = 7.8k

* integrate at the deck's setting with the hold in track and no light
alterparam reset_on = 0
alterparam integrate_on = 1
alterparam banks_on = $&noise_banks
alterparam vint_rise = 0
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
set op_plot = "$curplot"

* measure vint over the summing node with the loop driven at the op-amp output
alterparam light_ac = 0
alterparam vi1 = 1
reset
set before = "$curplot"
ac lin 1 1k 1k
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the gain analysis at 1 kHz gave no result"
  quit 1
end
set plot_1k = "$curplot"
ac lin 1 1meg 1meg
strcmp other "$curplot" "$plot_1k"
if $other eq 0
  echo "error: the gain analysis at 1 MHz gave no result"
  quit 1
end
set plot_1meg = "$curplot"
ac lin 1 4meg 4meg
strcmp other "$curplot" "$plot_1meg"
if $other eq 0
  echo "error: the gain analysis at 4 MHz gave no result"
  quit 1
end
set plot_4meg = "$curplot"
setplot const
let window_gain = mag({$plot_1k}.vint / {$plot_1k}.suma)
let gain_1meg = mag({$plot_1meg}.vint / {$plot_1meg}.suma)
let gain_4meg = mag({$plot_4meg}.vint / {$plot_4meg}.suma)
echo "flicker_gain_window = $&window_gain"
echo "summing_node_gain_1meg = $&gain_1meg"
echo "summing_node_gain_4meg = $&gain_4meg"

* take the summing node's own capacitance where the gain is flat
* Below about 300 kHz the op-amp's inner nodes add to it (1.456 at 1 kHz against
* 1.343), and above about 10 MHz the switch resistances do. Fail when the two readings
* of Cin differ by more than 0.43 pF at 32 pF, 1% of the gain and half a percent of
* its reset term, so a wider spread means that the gain is no longer flat between
* them. At 8 pF the bank switch's pole lies four times lower and the readings spread
* by 0.37 pF at tt and 0.44 pF at ff. The larger is kept, so a spread of up to 0.6 pF
* puts the reset term at most 1.5% high there.
let cin_1meg = (gain_1meg - 1) * cf - cdiode
let cin_4meg = (gain_4meg - 1) * cf - cdiode
let cin_spread = 0.43p
if noise_banks = 0
  let cin_spread = 0.6p
end
if abs(cin_4meg - cin_1meg) > cin_spread
  echo "error: the summing node's gain is not flat, $&gain_1meg at 1 MHz against $&gain_4meg at 4 MHz"
  quit 1
end
let flat_gain = gain_1meg
if gain_4meg > flat_gain
  let flat_gain = gain_4meg
end
let cin = (flat_gain - 1) * cf - cdiode
let cin_pf = cin * 1e12
echo "summing_node_cin_pf = $&cin_pf"
if (cin < 0) or (cin > 10p)
  echo "error: the summing node's own capacitance is outside 0 to 10 pF"
  quit 1
end

* bound the integrator op-amps' flicker gain over a frame
* No spectrum can exceed the sum of the three weights' magnitudes,
* 1 + 2 (Cin + Cpark + Cd) / Cf. Cin is taken at 1 kHz here, as in the window's gain
* that .noise gives the flicker, so the bound is 2 g - 1 + 2 Cpark / Cf.
let frame_gain = 2 * window_gain - 1 + 2 * cpark / cf
echo "flicker_gain_frame = $&frame_gain"

* add kT/C for reset and for the diode joining and leaving
* Each is referred to vint through Cf, to Vdiff times 2, two integrators uncorrelated.
let temp_k = {$op_plot}.temp_node + 273.15
let reset_uv = sqrt(8 * boltzmann * temp_k * (cf + cpark + cin)) / cf * 1e6
let diode_uv = sqrt(8 * boltzmann * temp_k * cdiode) / cf * 1e6
echo "reset_ktc_uv = $&reset_uv"
echo "steer_open_diode_joins_uv = $&diode_uv"
echo "steer_close_diode_leaves_uv = $&diode_uv"

* set the probes to the capacitances above
alterparam probe_cf = $&cf
alterparam probe_extra = $&noise_banks
alterparam probe_cpark = $&cpark
alterparam probe_cdiode = $&cdiode
alterparam probe_cin = $&cin
alterparam vi1 = 0
alterparam light_ac = 1
reset

* integrate the output noise from 1 Hz, writing every contribution for the post script
set sqrnoise
set before = "$curplot"
noise v(out_p, out_n) ilit dec 20 1 1g 1
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the window analysis gave no result"
  quit 1
end
print all > noise_totals.txt
let window_uv = sqrt(onoise_total) * 1e6
echo "window_hold_uv = $&window_uv"

* repeat from 7.8 kHz, for the flicker share
set before = "$curplot"
noise v(out_p, out_n) ilit dec 20 7.8k 1g
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the analysis from 7.8 kHz gave no result"
  quit 1
end
let from_7k8_uv = sqrt(onoise_total) * 1e6
echo "from_7k8_uv = $&from_7k8_uv"

* take the diode's plate as it leaves, for the xsteern check
set before = "$curplot"
noise v(probe_diode) ilit dec 20 $frame_hz $edge_hz 1
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the leaving diode's analysis gave no result"
  quit 1
end
print all > noise_leaves.txt
let leaves_uv = sqrt(onoise_total) * 1e6
echo "leaves_plate_uv = $&leaves_uv"

* take the summing node as the diode leaves, for the op-amp noise it freezes
set before = "$curplot"
noise v(probe_sum) ilit dec 20 $frame_hz $edge_hz 1
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the summing node's analysis gave no result"
  quit 1
end
print all > noise_frozen_close.txt
let close_uv = sqrt(onoise_total) * 1e6
echo "frozen_close_node_uv = $&close_uv"

* hold reset at the same setting
alterparam reset_on = 1
alterparam integrate_on = 0
reset
let offset_mv = 1e99
op
let offset_mv = (v(vint) - v(vcm)) * 1000
echo "reset_vint_offset_mv = $&offset_mv"
if abs(offset_mv) > 10
  echo "error: vint is not within 10 mV of vcm in reset"
  quit 1
end

* take the summing node's charge as reset opens, for the reset check
set before = "$curplot"
noise v(probe_node) ilit dec 20 $frame_hz $edge_hz 1
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the reset analysis gave no result"
  quit 1
end
print all > noise_reset.txt
let reset_node_uv = sqrt(onoise_total) * 1e6
echo "reset_node_uv = $&reset_node_uv"

* take the diode's plate on the output, for the check of its joining
set before = "$curplot"
noise v(probe_diode) ilit dec 20 $frame_hz $edge_hz 1
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the joining diode's analysis gave no result"
  quit 1
end
print all > noise_joins.txt
let joins_uv = sqrt(onoise_total) * 1e6
echo "joins_plate_uv = $&joins_uv"

* take the charge that the window starts from, for the op-amp noise reset freezes
* The diode is counted with the summing node because it joins on the same edge.
set before = "$curplot"
noise v(probe_window) ilit dec 20 $frame_hz $edge_hz 1
strcmp other "$curplot" "$before"
if $other eq 0
  echo "error: the analysis of the window's start gave no result"
  quit 1
end
print all > noise_frozen_open.txt
let open_uv = sqrt(onoise_total) * 1e6
echo "frozen_open_charge_uv = $&open_uv"
.endc

.end
