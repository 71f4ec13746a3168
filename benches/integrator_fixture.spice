* Integrator alone, frame lines from the bench

.include ip/integrator.spice

* state of the run
.param banks_on=1 treset=3u topen=3u step=0 tstep=6u

* supply, vcm and bias
vvdda vdda 0 {vdd}
vvcm vcm_pin 0 {1.5 + 0}
rvcm vcm_pin vcm 100
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg
xbias ibias vbn vbp vbcn vbcp vdda 0 bias

* reset until treset, integrate from topen, both with 5 ns edges, as the sequencer's
* window opens on the edge on which reset falls
vreset reset 0 pwl(0 {vdd} {treset} {vdd} {treset + 5n} 0)
vresetb resetb 0 pwl(0 0 {treset} 0 {treset + 5n} {vdd})
vintegrate integrate 0 pwl(0 0 {topen} 0 {topen + 5n} {vdd})
vintegrateb integrateb 0 pwl(0 {vdd} {topen} {vdd} {topen + 5n} 0)
ven1 en1 0 {vdd * banks_on}
ven1b en1b 0 {vdd * (1 - banks_on)}
ven2 en2 0 {vdd * banks_on}
ven2b en2b 0 {vdd * (1 - banks_on)}
ven3 en3 0 {vdd * banks_on}
ven3b en3b 0 {vdd * (1 - banks_on)}

* integrator drawn out so that the op-amp's + input can be stepped apart from vcm
vplus plus vcm pwl(0 0 {tstep} 0 {tstep + 1n} {step})
xamp plus sum vint vbn vbp vbcn vbcp vdda 0 ota_n
xarray pd sum vint vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vdda 0 integrator_array
cpd pd 0 10p
cfollower vint 0 0.4p
