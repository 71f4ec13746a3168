* Mitlux offset, zero-light Vdiff in the first frame after power-up

.include benches/channel_fixture.spice

* keep the lit diode dark
ilit pd_lit 0 {0 + 0}

.control
save v(out_p) v(out_n) v(valid)
tran 50n 152u
let vdiff = v(out_p) - v(out_n)

* read Vdiff at the first valid edge
let tvalid = 1e99
meas tran tvalid when v(valid)=$&half_dvdd rise=1
if tvalid > 1
  echo "error: valid never rose"
  quit 1
end
let vzero = 1e99
meas tran vzero find vdiff at=$&tvalid
if vzero > 1e98
  echo "error: Vdiff not read"
  quit 1
end

let vzero_mv = vzero * 1000
let offset = abs(vzero_mv)
echo "vdiff_zero_mv = $&vzero_mv"
echo "offset_mv = $&offset"
.endc

.end
