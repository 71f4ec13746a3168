* Mitlux model, one frame at 8 pF and 16 us with dark current, on transistors

.include benches/sequencer_drive.spice
.include ip/sample_hold.spice
.include ip/channel.spice
.include benches/channel_drive.spice

* pull tint_sel and cap_sel low against the fixture's 1 kOhm pull-ups, 16 us on 8 pF
rtint0_low tint0 0 10
rtint1_low tint1 0 10
rtint2_low tint2 0 10
rcap0_low cap0 0 10
rcap1_low cap1 0 10

* full scale of the setting, 250 nA, on the lit diode, and 5 nA of dark current on both
ilit pd_lit 0 {250n + 0}
idarklit pd_lit 0 {5n + 0}
idark pd_dark 0 {5n + 0}

.control
save v(out_p) v(out_n) v(valid) v(vcm)
* valid rises at 41.5 us
tran 50n 43u
let vdiff = v(out_p) - v(out_n)
let side_p = v(out_p) - v(vcm)
let side_n = v(out_n) - v(vcm)

* read Vdiff and both held outputs, from vcm, at the first valid edge
let tvalid = 1e99
meas tran tvalid when v(valid)=$&half_dvdd rise=1
if tvalid > 1
  echo "error: valid never rose"
  quit 1
end
let vfs = 1e99
let vp = 1e99
let vn = 1e99
meas tran vfs find vdiff at=$&tvalid
meas tran vp find side_p at=$&tvalid
meas tran vn find side_n at=$&tvalid
if (vfs > 1e98) or (vp > 1e98) or (vn > 1e98)
  echo "error: Vdiff or a held output not read"
  quit 1
end
echo "channel vdiff_v = $&vfs"
echo "channel out_p_v = $&vp"
echo "channel out_n_v = $&vn"
.endc

.end
