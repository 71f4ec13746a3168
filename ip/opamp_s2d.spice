* Two-stage op-amp for the single-to-differential stage

.subckt opamp_s2d inp inn out vbn vbp vbcn vbcp vdda vssa

* tail
XMT tail vbn vssa vssa sg13_hv_nmos w=32u l=8u ng=4 ; two NMOS units, 20 uA

* input pair, inn on the mirror side because the output stage inverts
XM1 fa inn tail vssa sg13_hv_nmos w=200u l=2u ng=20 ; 400 um2 for offset, deep in weak inversion for gm, its gate pole on the 25 kOhm inverter summing node sets the inverter margin
XM2 fb inp tail vssa sg13_hv_nmos w=200u l=2u ng=20 ; matched to XM1

* folding sources
XMP1 fa vbp vdda vdda sg13_hv_pmos w=108u l=4u ng=9 ; 2.25 PMOS units, 22.5 uA, 432 um2 because its flicker noise dominates
XMP2 fb vbp vdda vdda sg13_hv_pmos w=108u l=4u ng=9 ; matched to XMP1

* PMOS cascodes
XMC1 xa vbcp fa vdda sg13_hv_pmos w=80u l=1u ng=8 ; high density for a low saturation voltage
XMC2 o1 vbcp fb vdda sg13_hv_pmos w=80u l=1u ng=8 ; matched to XMC1

* wide-swing cascode mirror
XMN3 xa vbcn ya vssa sg13_hv_nmos w=20u l=1u ng=2 ; cascode, short L keeps the mirror pole high
XMN4 o1 vbcn yb vssa sg13_hv_nmos w=20u l=1u ng=2 ; matched to XMN3
XMN5 ya xa vssa vssa sg13_hv_nmos w=20u l=8u ng=2 ; unit density at 12.5 uA, 160 um2 for flicker noise
XMN6 yb xa vssa vssa sg13_hv_nmos w=20u l=8u ng=2 ; matched to XMN5

* class-A output stage
XMO out o1 vdda vdda sg13_hv_pmos w=24u l=1u ng=3 ; moderate W/L keeps o1 low enough for the PMOS cascode at ff and 18 uA, carries 18 to 52 uA
XML out vbn vssa vssa sg13_hv_nmos w=56u l=8u ng=7 ; 3.5 NMOS units, 35 uA, so 17 uA of sink current leaves 18 uA in XMO

* Miller compensation
XCC o1 zc cap_cmim w=63.2u l=63.2u ; 6 pF, the inverter keeps 60 degrees with the wide pair's gate pole on its summing node
XRZ zc out vssa rppd w=1u l=30u b=0 ; 7.9 kOhm, above 1/gm of XMO even at 18 uA, keeps the zero in the left half plane

.ends opamp_s2d
