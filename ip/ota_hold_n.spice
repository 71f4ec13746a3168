* NMOS-input folded-cascode OTA for the P hold buffer

.subckt ota_hold_n inp inn out vbn vbp vbcn vbcp vdda vssa

* tail
XMT tail vbn vssa vssa sg13_hv_nmos w=64u l=8u ng=8 ; four NMOS units, 40 uA, a buffer needs far less gm than an integrator

* input pair
XM1 fa inp tail vssa sg13_hv_nmos w=400u l=1u ng=40 ; deep in weak inversion, so the pair's gm outweighs the folding sources' in the noise, 400 um2
XM2 fb inn tail vssa sg13_hv_nmos w=400u l=1u ng=40 ; matched to XM1

* folding sources
XMP1 fa vbp vdda vdda sg13_hv_pmos w=120u l=4u ng=10 ; 2.5 PMOS units, 25 uA, only 5 uA above the pair so their gm stays low
XMP2 fb vbp vdda vdda sg13_hv_pmos w=120u l=4u ng=10 ; matched to XMP1

* PMOS cascodes
XMC1 xa vbcp fa vdda sg13_hv_pmos w=80u l=1u ng=8 ; high density for a low saturation voltage at the top of the swing
XMC2 out vbcp fb vdda sg13_hv_pmos w=80u l=1u ng=8 ; matched to XMC1

* wide-swing cascode mirror
XMN3 xa vbcn ya vssa sg13_hv_nmos w=20u l=1u ng=2 ; cascode, short L keeps the mirror pole high
XMN4 out vbcn yb vssa sg13_hv_nmos w=20u l=1u ng=2 ; matched to XMN3
XMN5 ya xa vssa vssa sg13_hv_nmos w=16u l=8u ng=2 ; 5 uA, small gate so the mirror pole stays high, a longer device cost 3 degrees at ff and -40 C
XMN6 yb xa vssa vssa sg13_hv_nmos w=16u l=8u ng=2 ; matched to XMN5

.ends ota_hold_n
