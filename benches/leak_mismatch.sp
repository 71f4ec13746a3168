* Mitlux core, dark-frame Vdiff error of a 20% leak difference between the summing nodes

* one dark frame, 128 us on 8 pF
.param window = 128u

.include benches/core_fixture.spice

* solve with the sparse solver
* With KLU, both integrator outputs of the extracted core ramped by 1.35 uV/us
* through this bench's dark frame at ss_3v0_m40c, which it read as 12 pA of leak.
* The sparse solver reads 0.013 pA there, and the integrator alone 0.015 pA.
.option sparse

* extra current into the replica's diode pin, off in the first two runs
* ngspice's mismatch does not vary junction leakage, so the bench applies the
* difference itself. The pin is joined to the replica's summing node for the
* whole window, where the leak is integrated.
iextra 0 pd_dark dc 0

.control
* hold 8 pF, cap_sel = 0
alter @ven1[pwl] = [ 0 0 1 0 ]
alter @ven2[pwl] = [ 0 0 1 0 ]
alter @ven3[pwl] = [ 0 0 1 0 ]
save v(outp) v(outn) v(vcm)
* read the drift 1 us inside each end of the window
* The window closes 8 us before the sample edge. A read in the stop would add the
* charge that the steering switches inject as they open, which is no leak.
let t_open = frame_start + 6u
let t_close = sample_edge - 9u
let t_sample = sample_edge
set t_open = "$&t_open"
set t_close = "$&t_close"
set t_sample = "$&t_sample"
let t_end = sample_edge + 2u
set t_end = "$&t_end"

* run the dark frame
echo "Running the dark frame"
tran 50n $t_end
let vdiff = v(outp) - v(outn)
let replica = (v(outp) + v(outn)) / 2 - v(vcm)
let opened = 1e99
let closed = 1e99
let held = 1e99
meas tran opened find replica at=$t_open
meas tran closed find replica at=$t_close
meas tran held find vdiff at=$t_sample
if (opened > 1e98) or (closed > 1e98) or (held > 1e98)
  echo "error: outputs not read in the dark frame"
  quit 1
end
let drift = closed - opened
set dark_drift = "$&drift"
set dark_vdiff = "$&held"

* run again with 1 nA into the replica's diode pin
* Its ramp turns the replica's dark drift into a current.
echo "Running the dark frame with 1 nA on the replica"
* start the run from the parsed circuit, as the first
* A run begun from the state of the run before can stop in the supply ramp on
* "timestep too small" at vdda, as the third does at ss_3v0_m40c on the extracted
* core. reset also undoes every alter, so the 8 pF setting is set again.
reset
alter @ven1[pwl] = [ 0 0 1 0 ]
alter @ven2[pwl] = [ 0 0 1 0 ]
alter @ven3[pwl] = [ 0 0 1 0 ]
alter iextra dc = 1n
tran 50n $t_end
let replica = (v(outp) + v(outn)) / 2 - v(vcm)
let opened = 1e99
let closed = 1e99
meas tran opened find replica at=$t_open
meas tran closed find replica at=$t_close
if (opened > 1e98) or (closed > 1e98)
  echo "error: outputs not read in the test-current run"
  quit 1
end
let ramp = closed - opened - $dark_drift
if ramp > -5m
  echo "error: 1 nA moved the replica by only $&ramp V"
  quit 1
end

* leak of the replica's summing node, positive into the node
let leak = 1n * $dark_drift / ramp
set leak = "$&leak"

* run again with 20% of that leak added to the replica
echo "Running the dark frame with the replica leaking 20% more"
let extra = 0.2 * $leak
set extra = "$&extra"
* start the run from the parsed circuit, with 8 pF set again
reset
alter @ven1[pwl] = [ 0 0 1 0 ]
alter @ven2[pwl] = [ 0 0 1 0 ]
alter @ven3[pwl] = [ 0 0 1 0 ]
alter iextra dc = $extra
tran 50n $t_end
let vdiff = v(outp) - v(outn)
let held = 1e99
meas tran held find vdiff at=$t_sample
if held > 1e98
  echo "error: outputs not read in the mismatched run"
  quit 1
end

let replica_leak_pa = $leak * 1e12
let vdiff_error_mv = (held - $dark_vdiff) * 1000
echo "replica_leak_pa = $&replica_leak_pa"
echo "vdiff_error_mv = $&vdiff_error_mv"
.endc

.end
