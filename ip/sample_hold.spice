* Sample-and-hold, both sides

.subckt sample_hold inp inn outp outn track trackb vbn vbp vbcn vbcp vdda vssa

* P side, NMOS-input buffer for inputs of 1.5 to 2.35 V
xsidep inp holdp outp track trackb vdda vssa hold_side
xbp holdp outp outp vbn vbp vbcn vbcp vdda vssa ota_hold_n

* N side, PMOS-input buffer for inputs of 0.9 to 1.85 V
xsiden inn holdn outn track trackb vdda vssa hold_side
xbn holdn outn outn vbn vbp vbcn vbcp vdda vssa ota_p

.ends sample_hold

* The passives of one side are a subcircuit of their own so that the
* stability bench can open each buffer loop at its output.
.subckt hold_side in hold out track trackb vdda vssa

* input resistor
XR1 in rmid vssa rppd w=1u l=97u b=0 ; half of 50 kOhm, which with 16 pF sets the 0.8 us noise band
XR2 rmid swin vssa rppd w=1u l=97u b=0 ; second half, so the bar folds beside the capacitor

* switch
XN swin track hold vssa sg13_hv_nmos w=1u l=0.6u ; L for vdda on the gate, Ron with the PMOS stays under 16 kOhm beside 50 kOhm
XP swin trackb hold vdda sg13_hv_pmos w=1u l=0.5u ; narrow, its drain leaks about 11 pA per um at ff, 125 C and 0.9 V

* hold capacitor
XCH1 hold vssa cap_cmim w=36.5u l=36.5u ; one of eight 2 pF units, 16 pF with 50 kOhm halves the S2D and hold noise band
XCH2 hold vssa cap_cmim w=36.5u l=36.5u
XCH3 hold vssa cap_cmim w=36.5u l=36.5u
XCH4 hold vssa cap_cmim w=36.5u l=36.5u
XCH5 hold vssa cap_cmim w=36.5u l=36.5u
XCH6 hold vssa cap_cmim w=36.5u l=36.5u
XCH7 hold vssa cap_cmim w=36.5u l=36.5u
XCH8 hold vssa cap_cmim w=36.5u l=36.5u

* buffer output capacitor
XCO1 out vssa cap_cmim w=57.7u l=57.7u ; half of the 10 pF that band-limits the buffer noise
XCO2 out vssa cap_cmim w=57.7u l=57.7u ; other half

* Estimated wire loads, dropped once drawn
* The input and track nets carry their routes in the parent, so only the
* hold node and the run to the ADC are counted here.
cw_hold hold vssa 0.05p
cw_out out vssa 0.2p

.ends hold_side
