* Mitlux core, both integrators and the single-to-differential stage

.subckt core pd_lit pd_dark vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b outp outn vbn vbp vbcn vbcp vdda vssa

* active integrator, lit diode
xactive pd_lit vint vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vbn vbp vbcn vbcp vdda vssa integrator

* replica integrator, covered diode
xreplica pd_dark vdvcm vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vbn vbp vbcn vbcp vdda vssa integrator

* single-to-differential stage
xs2d vint vdvcm outp outn vbn vbp vbcn vbcp vdda vssa s2d

.ends core
