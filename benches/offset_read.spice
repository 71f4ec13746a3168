* Zero-light Vdiff read, shared by the offset benches

.include benches/channel_fixture.spice
.csparam banks = {banks}

* keep the lit diode dark
ilit pd_lit 0 {0 + 0}

* pull the tint_sel lines low against the fixture's 1 kOhm pull-ups, T = 16 us
* A zero-light read at tt does not depend on the window, and a short frame lets
* 32 samples run in CI.
rtint0_low tint0 0 10
rtint1_low tint1 0 10
rtint2_low tint2 0 10

.control
save v(out_p) v(out_n) v(valid) v(en1_lv) v(en2_lv) v(en3_lv)
* valid rises at 41.5 us
tran 50n 43u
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

* check the bank lines against the deck's capacitor setting
let en1_v = 1e99
let en2_v = 1e99
let en3_v = 1e99
meas tran en1_v find v(en1_lv) at=$&tvalid
meas tran en2_v find v(en2_lv) at=$&tvalid
meas tran en3_v find v(en3_lv) at=$&tvalid
if (en1_v > 1e98) or (en2_v > 1e98) or (en3_v > 1e98)
  echo "error: bank lines not read"
  quit 1
end
let banks_on = 1 + (en1_v gt half_dvdd) + (en2_v gt half_dvdd) + (en3_v gt half_dvdd)
if banks_on <> banks
  echo "error: $&banks_on banks on, expected $&banks"
  quit 1
end

let vzero_mv = vzero * 1000
let offset = abs(vzero_mv)
let cf_pf = 8 * banks_on
echo "cf_pf = $&cf_pf"
echo "vdiff_zero_mv = $&vzero_mv"
echo "offset_mv = $&offset"
.endc

.end
