* Mitlux channel

.subckt channel vdda vssa dvdd vcm ibias pd_lit pd_dark reset_in integrate_in track_in en1_in en2_in en3_in out_p out_n

* bias lines for every op-amp
xbias ibias vbn vbp vbcn vbcp vdda vssa bias

* level shifters, logic to vdda
xlsreset reset_in reset resetb dvdd vdda vssa level_shifter
xlsintegrate integrate_in integrate integrateb dvdd vdda vssa level_shifter
xlstrack track_in track trackb dvdd vdda vssa level_shifter
xlsen1 en1_in en1 en1b dvdd vdda vssa level_shifter
xlsen2 en2_in en2 en2b dvdd vdda vssa level_shifter
xlsen3 en3_in en3 en3b dvdd vdda vssa level_shifter

* integrators and single-to-differential stage
xcore pd_lit pd_dark vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b outp outn vbn vbp vbcn vbcp vdda vssa core

* two-sided sample-and-hold
xhold outp outn out_p out_n track trackb vbn vbp vbcn vbcp vdda vssa sample_hold

* estimated wire loads on the switch lines, dropped once drawn
cw_reset reset vssa 300f
cw_resetb resetb vssa 300f
cw_integrate integrate vssa 300f
cw_integrateb integrateb vssa 300f
cw_track track vssa 200f
cw_trackb trackb vssa 200f
cw_en1 en1 vssa 300f
cw_en1b en1b vssa 300f
cw_en2 en2 vssa 300f
cw_en2b en2b vssa 300f
cw_en3 en3 vssa 300f
cw_en3b en3b vssa 300f

.ends channel
