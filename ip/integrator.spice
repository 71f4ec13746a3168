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
* closes, so this switch is wide. Its PMOS junctions add to the summing-node leak.
xsteern pd integrate sum vssa sg13_hv_nmos w=16u l=0.6u ng=2 ; 260 to 390 Ohm with the PMOS at the locked corners
xsteerp pd integrateb sum vdda sg13_hv_pmos w=16u l=0.5u ng=2 ; pairs with xsteern
xdparkn vcm integrateb pd vssa sg13_hv_nmos w=2u l=0.6u ; holds the parked diode's bias, carries at most 0.5 uA
xdparkp vcm integrate pd vdda sg13_hv_pmos w=2u l=0.5u ; pairs with xdparkn

* steering swap, parking side
* The parking capacitor stands in for the diode while it is parked, so the loop keeps
* about the integrating feedback factor in reset and stop. While integrating it is held at vcm.
xpsteern park integrateb sum vssa sg13_hv_nmos w=8u l=0.6u ; same as a bank switch
xpsteerp park integrate sum vdda sg13_hv_pmos w=8u l=0.5u ; pairs with xpsteern
xpparkn vcm integrate park vssa sg13_hv_nmos w=2u l=0.6u ; same as a bank park switch
xpparkp vcm integrateb park vdda sg13_hv_pmos w=2u l=0.5u ; pairs with xpparkn
xcpa park vcm cap_cmim w=36.5u l=36.5u ; 2.0 pF unit of the array, top plate toward the summing node
xcpb park vcm cap_cmim w=36.5u l=36.5u
xcpc park vcm cap_cmim w=36.5u l=36.5u
xcpd park vcm cap_cmim w=36.5u l=36.5u

* reset switch across the array
xrstn sum reset out vssa sg13_hv_nmos w=4u l=0.6u ; 2.3 kOhm with the PMOS at ss and 125 C, settles in far less than 4 cycles, rated L for vdda on the gate
xrstp sum resetb out vdda sg13_hv_pmos w=4u l=0.5u ; pairs with xrstn, rated L for vdda on the gate

* bank 0, always selected, with its park switch held off so that it carries the same junctions as the others
xsel0n sum vdda bank0 vssa sg13_hv_nmos w=8u l=0.6u ; 1.2 kOhm with the PMOS at ss and 125 C, 9 ns on 8 pF, far beyond the loop bandwidth
xsel0p sum vssa bank0 vdda sg13_hv_pmos w=8u l=0.5u ; pairs with xsel0n
xpark0n vcm vssa bank0 vssa sg13_hv_nmos w=2u l=0.6u ; small, only holds a deselected plate on vcm
xpark0p vcm vdda bank0 vdda sg13_hv_pmos w=2u l=0.5u ; pairs with xpark0n
xc0a bank0 out cap_cmim w=36.5u l=36.5u ; 2.0 pF unit, top plate toward the summing node
xc0b bank0 out cap_cmim w=36.5u l=36.5u
xc0c bank0 out cap_cmim w=36.5u l=36.5u
xc0d bank0 out cap_cmim w=36.5u l=36.5u

* bank 1
xsel1n sum en1 bank1 vssa sg13_hv_nmos w=8u l=0.6u ; same as bank 0
xsel1p sum en1b bank1 vdda sg13_hv_pmos w=8u l=0.5u
xpark1n vcm en1b bank1 vssa sg13_hv_nmos w=2u l=0.6u
xpark1p vcm en1 bank1 vdda sg13_hv_pmos w=2u l=0.5u
xc1a bank1 out cap_cmim w=36.5u l=36.5u
xc1b bank1 out cap_cmim w=36.5u l=36.5u
xc1c bank1 out cap_cmim w=36.5u l=36.5u
xc1d bank1 out cap_cmim w=36.5u l=36.5u

* bank 2
xsel2n sum en2 bank2 vssa sg13_hv_nmos w=8u l=0.6u ; same as bank 0
xsel2p sum en2b bank2 vdda sg13_hv_pmos w=8u l=0.5u
xpark2n vcm en2b bank2 vssa sg13_hv_nmos w=2u l=0.6u
xpark2p vcm en2 bank2 vdda sg13_hv_pmos w=2u l=0.5u
xc2a bank2 out cap_cmim w=36.5u l=36.5u
xc2b bank2 out cap_cmim w=36.5u l=36.5u
xc2c bank2 out cap_cmim w=36.5u l=36.5u
xc2d bank2 out cap_cmim w=36.5u l=36.5u

* bank 3
xsel3n sum en3 bank3 vssa sg13_hv_nmos w=8u l=0.6u ; same as bank 0
xsel3p sum en3b bank3 vdda sg13_hv_pmos w=8u l=0.5u
xpark3n vcm en3b bank3 vssa sg13_hv_nmos w=2u l=0.6u
xpark3p vcm en3 bank3 vdda sg13_hv_pmos w=2u l=0.5u
xc3a bank3 out cap_cmim w=36.5u l=36.5u
xc3b bank3 out cap_cmim w=36.5u l=36.5u
xc3c bank3 out cap_cmim w=36.5u l=36.5u
xc3d bank3 out cap_cmim w=36.5u l=36.5u

.ends integrator_array
