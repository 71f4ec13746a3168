* Core and hold in place, every op-amp loop opened at its output

.include ip/integrator.spice
.include ip/s2d.spice
.include ip/sample_hold.spice

* state of the run, changed by the control blocks
* vi and ii are the injection sources of the loops, zero when closed
.param reset_on=0 integrate_on=1 banks_on=1 vint_rise=0 light_ac=0
.param vi1=0 ii1=0 vi2=0 ii2=0 vi3=0 ii3=0 vi4=0 ii4=0 vi5=0 ii5=0

* help the operating point converge
* At ss and -40 C Newton's method fails here within the default 100 steps, and once
* gmin and source stepping fail ngspice falls back to a transient operating point,
* in which the 1 TH inductors carry no current and vint lands anywhere. More steps
* and a 1 TOhm shunt on every node make it converge. The shunt is 200 times the
* impedance of 32 pF at 1 Hz, so it moves no figure of these benches. Plain Newton
* still spent all 5000 steps in most states before gmin stepping found the point, so
* the operating point starts with gmin stepping (noopiter), four times faster.
.option itl1=5000 rshunt=1e12 noopiter

* supply and bias
vvdda vdda 0 {vdd}
vvcm vcm_pin 0 {1.5 + 0}
rvcm vcm_pin vcm 100
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* set the switch lines
vreset reset 0 {vdd * reset_on}
vresetb resetb 0 {vdd * (1 - reset_on)}
vintegrate integrate 0 {vdd * integrate_on}
vintegrateb integrateb 0 {vdd * (1 - integrate_on)}
ven1 en1 0 {vdd * banks_on}
ven1b en1b 0 {vdd * (1 - banks_on)}
ven2 en2 0 {vdd * banks_on}
ven2b en2b 0 {vdd * (1 - banks_on)}
ven3 en3 0 {vdd * banks_on}
ven3b en3b 0 {vdd * (1 - banks_on)}
vtrack track 0 {vdd}
vtrackb trackb 0 {0 + 0}

* active integrator, loop opened at the op-amp output
* The 1 TH inductor is the summing node's DC path, a short at the operating point
* and open from 1 Hz up. Its series source holds vint at vint_rise above vcm,
* which stands for the light of the full-scale state.
xampa vcm suma amp_vint vbn vbp vbcn vbcp vdda 0 ota_n
vpint vint amp_vint dc 0 ac {vi1}
ipint 0 amp_vint dc 0 ac {ii1}
xarraya pd_lit suma vint vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vdda 0 integrator_array
ldca vint dca 1t
vdca dca suma {vint_rise}
cpdlit pd_lit 0 10p
ilit pd_lit 0 dc 0 ac {light_ac}
.nodeset v(vint)={1.5 + vint_rise} v(suma)=1.5 v(vdvcm)=1.5 v(sumr)=1.5

* replica integrator, closed, drawn out the same way for its DC path
xampr vcm sumr vdvcm vbn vbp vbcn vbcp vdda 0 ota_n
xarrayr pd_dark sumr vdvcm vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vdda 0 integrator_array
ldcr vdvcm sumr 1t
cpddark pd_dark 0 10p

* wire loads of the drawn core, taken from its extraction
* The loops are opened inside the core, so its schematic blocks stand here with the
* capacitance that signoff's extraction of build/layout/core.gds puts on each net.
cw_suma suma 0 167f
cw_sumr sumr 0 167f
cw_pdlit pd_lit 0 27f
cw_pddark pd_dark 0 27f
cw_vint vint 0 526f
cw_vdvcm vdvcm 0 538f
cw_outputs vint vdvcm 277f
cw_outp outp 0 117f
cw_outn outn 0 39f
cw_mid mid 0 96f

* single-to-differential stage, both loops opened at the op-amp outputs
xfollow vint outp amp_outp vbn vbp vbcn vbcp vdda 0 opamp_s2d
vpfol outp amp_outp dc 0 ac {vi2}
ipfol 0 amp_outp dc 0 ac {ii2}
xinvert vdvcm mid amp_outn vbn vbp vbcn vbcp vdda 0 opamp_s2d
vpinv outn amp_outn dc 0 ac {vi3}
ipinv 0 amp_outn dc 0 ac {ii3}
xnetwork outp mid outn 0 s2d_network

* hold block in track, both buffer loops opened at the op-amp outputs
xsidep outp holdp out_p track trackb vdda 0 hold_side
xbufp holdp out_p amp_out_p vbn vbp vbcn vbcp vdda 0 ota_hold_n
vpbufp out_p amp_out_p dc 0 ac {vi4}
ipbufp 0 amp_out_p dc 0 ac {ii4}
xsiden outn holdn out_n track trackb vdda 0 hold_side
xbufn holdn out_n amp_out_n vbn vbp vbcn vbcp vdda 0 ota_p
vpbufn out_n amp_out_n dc 0 ac {vi5}
ipbufn 0 amp_out_n dc 0 ac {ii5}
cloadp out_p 0 5p
cloadn out_n 0 5p
