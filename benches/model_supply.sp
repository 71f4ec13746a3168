* Mitlux model, supply current of every block at rest

.include ip/integrator.spice
.include ip/s2d.spice
.include ip/sample_hold.spice

* supplies, vcm and bias
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm 0 {1.5 + 0}
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* level shifters at rest, reset, track and every bank on
xlsreset dvdd reset resetb dvdd vdda 0 level_shifter
xlsintegrate 0 integrate integrateb dvdd vdda 0 level_shifter
xlstrack dvdd track trackb dvdd vdda 0 level_shifter
xlsen1 dvdd en1 en1b dvdd vdda 0 level_shifter
xlsen2 dvdd en2 en2b dvdd vdda 0 level_shifter
xlsen3 dvdd en3 en3b dvdd vdda 0 level_shifter

* both integrators, the stage and the hold
xlit pd_lit vint vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vbn vbp vbcn vbcp vdda 0 integrator
xdark pd_dark vdvcm vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vbn vbp vbcn vbcp vdda 0 integrator
cpdlit pd_lit 0 10p
cpddark pd_dark 0 10p
xs2d vint vdvcm outp outn vbn vbp vbcn vbcp vdda 0 s2d
xhold outp outn out_p out_n track trackb vbn vbp vbcn vbcp vdda 0 sample_hold
cloadp out_p 0 5p
cloadn out_n 0 5p

.control
op
let supply = -(i(vvdda) + i(vdvdd))
echo "all supply_a = $&supply"
.endc

.end
