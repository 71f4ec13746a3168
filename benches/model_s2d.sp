* Mitlux model, single-to-differential transfer

.include ip/s2d.spice
.include ip/sample_hold.spice

.param vint_dc = 1.5

* supplies, vcm and bias
vvdda vdda 0 {vdd}
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* inputs from the integrators, vdvcm at vcm
vvint vint 0 {vint_dc}
vvdvcm vdvcm 0 {1.5 + 0}

* stage loaded by the hold in track
xs2d vint vdvcm outp outn vbn vbp vbcn vbcp vdda 0 s2d
vtrack track 0 {vdd}
vtrackb trackb 0 0
xhold outp outn out_p out_n track trackb vbn vbp vbcn vbcp vdda 0 sample_hold
cloadp out_p 0 5p
cloadn out_n 0 5p

.control
foreach level 1.5 2.0
  alterparam vint_dc = $level
  reset
  op
  let outp_error = v(outp) - v(vint)
  let outn_error = v(outn) - (2 * v(vdvcm) - v(vint))
  echo "v$level outp_error_v = $&outp_error"
  echo "v$level outn_error_v = $&outn_error"
end
.endc

.end
