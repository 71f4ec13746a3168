* Single-to-differential stage

.subckt s2d vint vdvcm outp outn vbn vbp vbcn vbcp vdda vssa

* follower, outp = vint
xfollow vint outp outp vbn vbp vbcn vbcp vdda vssa opamp_s2d

* inverter, outn = 2 vdvcm - outp
xinvert vdvcm mid outn vbn vbp vbcn vbcp vdda vssa opamp_s2d

* resistor network
xnetwork outp mid outn vssa s2d_network

.ends s2d

* The network is a subcircuit of its own so that the stability bench can open
* each op-amp loop at its output without a copy of the resistors.
.subckt s2d_network outp mid outn vssa

* R1 and R2, 50 kOhm each as four segments that interleave in layout
xr1a outp r1ab vssa rppd w=1u l=48.5u ; 12.5 kOhm, four in series average the sheet mismatch of R1 against R2
xr1b r1ab r1bc vssa rppd w=1u l=48.5u
xr1c r1bc r1cd vssa rppd w=1u l=48.5u
xr1d r1cd mid vssa rppd w=1u l=48.5u
xr2a mid r2ab vssa rppd w=1u l=48.5u
xr2b r2ab r2bc vssa rppd w=1u l=48.5u
xr2c r2bc r2cd vssa rppd w=1u l=48.5u
xr2d r2cd outn vssa rppd w=1u l=48.5u

.ends s2d_network
