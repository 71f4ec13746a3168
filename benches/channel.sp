* Mitlux channel, full scale in the first two frames after power-up

.include benches/channel_fixture.spice

* light the lit diode at full scale, 125 nA
ilit pd_lit 0 {125n + 0}

.control
save v(out_p) v(out_n) v(valid) v(reset_lv) v(vdda) i(vvdda) i(vdvdd)
save v(xchannel.integrate) v(xchannel.integrateb) v(xchannel.reset) v(xchannel.resetb) v(xchannel.track) v(xchannel.trackb)
save v(xchannel.xlsintegrate.na) v(xchannel.xlsintegrate.nb) v(integrate_lv) v(vcm) v(pd_lit)
save v(xchannel.xcore.vint) v(xchannel.outp) v(xchannel.outn) v(xchannel.vbn)
save v(xchannel.xhold.holdn) v(xchannel.xhold.xsiden.swin)
tran 50n 298u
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

* average the supply current over the second frame
let tframe = 1e99
meas tran tframe when v(reset_lv)=$&half_dvdd rise=1 td=20u
if tframe > 1
  echo "error: second frame never started"
  quit 1
end
let tend = tframe + 142u
let qa = 1e99
let qd = 1e99
meas tran qa integ i(vvdda) from=$&tframe to=$&tend
meas tran qd integ i(vdvdd) from=$&tframe to=$&tend
if (qa > 1) or (qd > 1)
  echo "error: supply integral failed"
  quit 1
end
let idd = -(qa + qd) / 142u * 1000

* find the largest gate-source voltage and the device that sees it
* The integrate shifter stands for all six, which are the same cell. Only nets that
* the drawn core keeps under their schematic names are probed inside it.
let vgs = 0
set vgs_at = "none"
let case = vecmax(v(xchannel.xlsintegrate.na))
if case > vgs
  let vgs = case
  set vgs_at = "xlsintegrate.xn3, gate na above vssa"
end
let case = vecmax(v(vdda) - v(xchannel.xlsintegrate.na))
if case > vgs
  let vgs = case
  set vgs_at = "xlsintegrate.xp3, gate na below vdda"
end
let case = vecmax(v(xchannel.xlsintegrate.nb))
if case > vgs
  let vgs = case
  set vgs_at = "xlsintegrate.xn4, gate nb above vssa"
end
let case = vecmax(v(vdda) - v(xchannel.xlsintegrate.nb))
if case > vgs
  let vgs = case
  set vgs_at = "xlsintegrate.xp4, gate nb below vdda"
end
let case = vecmax(abs(v(xchannel.reset) - v(xchannel.xcore.vint)))
if case > vgs
  let vgs = case
  set vgs_at = "reset switch, gate reset against vint"
end
let case = vecmax(abs(v(xchannel.integrate) - v(vcm)))
if case > vgs
  let vgs = case
  set vgs_at = "steering switch, gate integrate against vcm"
end
let case = vecmax(abs(v(xchannel.integrateb) - v(pd_lit)))
if case > vgs
  let vgs = case
  set vgs_at = "diode park switch, gate integrateb against pd_lit"
end
let case = vecmax(abs(v(xchannel.track) - v(xchannel.xhold.holdn)))
if case > vgs
  let vgs = case
  set vgs_at = "N hold switch, gate track against holdn"
end
let case = vecmax(abs(v(xchannel.trackb) - v(xchannel.xhold.xsiden.swin)))
if case > vgs
  let vgs = case
  set vgs_at = "N hold switch PMOS, gate trackb against its input"
end
let case = vecmax(abs(v(xchannel.vbn)))
if case > vgs
  let vgs = case
  set vgs_at = "tail sources, gate vbn"
end

* and the largest drain-source voltage of the same devices
let vds = vecmax(abs(v(xchannel.integrate)))
let vds = max(vds, vecmax(abs(v(vdda) - v(xchannel.integrate))))
let vds = max(vds, vecmax(abs(v(xchannel.integrateb))))
let vds = max(vds, vecmax(abs(v(vdda) - v(xchannel.integrateb))))
let vds = max(vds, vecmax(abs(v(xchannel.xlsintegrate.nb) - v(integrate_lv))))
let vds = max(vds, vecmax(abs(v(pd_lit) - v(xchannel.xcore.vint))))
let vds = max(vds, vecmax(abs(v(vdda) - v(xchannel.outp))))
let vds = max(vds, vecmax(abs(v(xchannel.outp))))
let vds = max(vds, vecmax(abs(v(vdda) - v(xchannel.outn))))
let vds = max(vds, vecmax(abs(v(xchannel.outn))))
let vds = max(vds, vecmax(abs(v(vdda) - v(xchannel.xcore.vint))))
let vds = max(vds, vecmax(abs(v(xchannel.xcore.vint))))

echo "vdiff_fs_v = $&vfs"
echo "max_gate_source_v = $&vgs"
echo "largest gate-source voltage at $vgs_at"
echo "max_drain_source_v = $&vds"
echo "idd_ma = $&idd"
.endc

.end
