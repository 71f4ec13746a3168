* Mitlux model, one full-scale frame on transistors

.include benches/sequencer_drive.spice
.include ip/sample_hold.spice
.include ip/channel.spice
.include benches/channel_drive.spice

* light the lit diode at full scale, 125 nA
ilit pd_lit 0 {125n + 0}

.control
save v(out_p) v(out_n) v(valid)
tran 50n 156u
let vdiff = v(out_p) - v(out_n)

* read Vdiff at the first valid edge
let tvalid = 1e99
meas tran tvalid when v(valid)=$&half_dvdd rise=1
if tvalid > 1
  echo "error: valid never rose"
  quit 1
end
let vfs = 1e99
meas tran vfs find vdiff at=$&tvalid
if vfs > 1e98
  echo "error: Vdiff not read"
  quit 1
end
echo "channel vdiff_v = $&vfs"
.endc

.end
