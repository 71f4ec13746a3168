* Capacitive transimpedance integrator

.subckt integrator pd out vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vbn vbp vbcn vbcp vdda vssa

* op-amp, + input on vcm
xamp vcm sum out vbn vbp vbcn vbcp vdda vssa ota_n

* capacitor array, steering swap and switches
xarray pd sum out vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vdda vssa integrator_array

.ends integrator

* The array is a subcircuit of its own so that the stability bench can open
* the loop at the op-amp output without a copy of the array.
.subckt integrator_array pd sum out vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b vdda vssa

* steering swap, diode side
* The diode keeps Cd times (1/gm + Ron) of any light still on when the window
* closes, so this switch is wide. Every switch of the array is an NMOS alone,
* because its terminals all sit at vcm and a PMOS gated at vdda would leak into
* the summing node.
xsteern pd integrate sum vssa sg13_hv_nmos w=30u l=0.6u ng=4 ; 255 Ohm at ss and -40 C, 390 Ohm at ss and 125 C

* parked diode, on the op-amp output through reset and on vcm through stop and gap
* In reset the output sits at the summing node's own level, offset included, so the
* diode joins the summing node with no step and no offset moves onto Cf. Its current
* flows in xdparkn and xdrestn, not in the reset switch, and their drop joins the
* summing node with the diode, so both are as wide as the steering switch.
xdparkn dmid integrateb pd vssa sg13_hv_nmos w=30u l=0.6u ng=4 ; carries up to 1 uA at full scale with T = 16 us
xdrestn out reset dmid vssa sg13_hv_nmos w=30u l=0.6u ng=4 ; same as xdparkn
xdvcmn vcm resetb dmid vssa sg13_hv_nmos w=3u l=0.6u ; same as a bank park switch

* steering swap, parking side
* The parking capacitor stands in for the diode while it is parked, so the loop keeps
* about the integrating feedback factor in reset and stop. While integrating its plate
* floats and keeps the summing node's level, so the charge it takes away as the window
* opens comes back as it closes.
xpsteern park integrateb sum vssa sg13_hv_nmos w=10u l=0.6u ng=2 ; same as a bank switch
xcpa park vcm cap_cmim w=36.5u l=36.5u ; 2.0 pF unit of the array, top plate toward the summing node
xcpb park vcm cap_cmim w=36.5u l=36.5u
xcpc park vcm cap_cmim w=36.5u l=36.5u
xcpd park vcm cap_cmim w=36.5u l=36.5u

* reset switch across the array
* Its source is the summing node at vcm, so it keeps 1.5 V of drive with vint saturated
* on its drain.
xrstn sum reset out vssa sg13_hv_nmos w=5u l=0.6u ; 1.35 kOhm at ss and -40 C, rated L for vdda on the gate

* bank 0, always selected, with its park switch held off so that it carries the same junctions as the others
xsel0n sum vdda bank0 vssa sg13_hv_nmos w=10u l=0.6u ng=2 ; 725 Ohm at ss and -40 C, 6 ns on 8 pF, far beyond the loop bandwidth
xpark0n vcm vssa bank0 vssa sg13_hv_nmos w=3u l=0.6u ; small, only holds a deselected plate on vcm
xc0a bank0 out cap_cmim w=36.5u l=36.5u ; 2.0 pF unit, top plate toward the summing node
xc0b bank0 out cap_cmim w=36.5u l=36.5u
xc0c bank0 out cap_cmim w=36.5u l=36.5u
xc0d bank0 out cap_cmim w=36.5u l=36.5u

* bank 1
xsel1n sum en1 bank1 vssa sg13_hv_nmos w=10u l=0.6u ng=2 ; same as bank 0
xpark1n vcm en1b bank1 vssa sg13_hv_nmos w=3u l=0.6u
xc1a bank1 out cap_cmim w=36.5u l=36.5u
xc1b bank1 out cap_cmim w=36.5u l=36.5u
xc1c bank1 out cap_cmim w=36.5u l=36.5u
xc1d bank1 out cap_cmim w=36.5u l=36.5u

* bank 2
xsel2n sum en2 bank2 vssa sg13_hv_nmos w=10u l=0.6u ng=2 ; same as bank 0
xpark2n vcm en2b bank2 vssa sg13_hv_nmos w=3u l=0.6u
xc2a bank2 out cap_cmim w=36.5u l=36.5u
xc2b bank2 out cap_cmim w=36.5u l=36.5u
xc2c bank2 out cap_cmim w=36.5u l=36.5u
xc2d bank2 out cap_cmim w=36.5u l=36.5u

* bank 3
xsel3n sum en3 bank3 vssa sg13_hv_nmos w=10u l=0.6u ng=2 ; same as bank 0
xpark3n vcm en3b bank3 vssa sg13_hv_nmos w=3u l=0.6u
xc3a bank3 out cap_cmim w=36.5u l=36.5u
xc3b bank3 out cap_cmim w=36.5u l=36.5u
xc3c bank3 out cap_cmim w=36.5u l=36.5u
xc3d bank3 out cap_cmim w=36.5u l=36.5u

.ends integrator_array
