* NMOS-input folded-cascode OTA

.subckt ota_n inp inn out vbn vbp vbcn vbcp vdda vssa

* tail
XMT tail vbn vssa vssa sg13_hv_nmos w=96u l=8u ng=12 ; six NMOS units, 60 uA, so the integrators' pair keeps 0.45 mS hot

* input pair
XM1 fa inp tail vssa sg13_hv_nmos w=400u l=2u ng=20 ; W/L of 200 near weak inversion for gm, 800 um2 to halve the offset spread
XM2 fb inn tail vssa sg13_hv_nmos w=400u l=2u ng=20 ; matched to XM1

* folding sources
XMP1 fa vbp vdda vdda sg13_hv_pmos w=180u l=4u ng=15 ; 3.75 PMOS units, 37.5 uA, 720 um2 because its flicker noise dominates
XMP2 fb vbp vdda vdda sg13_hv_pmos w=180u l=4u ng=15 ; matched to XMP1

* PMOS cascodes
XMC1 xa vbcp fa vdda sg13_hv_pmos w=80u l=1u ng=8 ; high density for a low saturation voltage at the top of the swing
XMC2 out vbcp fb vdda sg13_hv_pmos w=80u l=1u ng=8 ; matched to XMC1

* wide-swing cascode mirror
XMN3 xa vbcn ya vssa sg13_hv_nmos w=20u l=1u ng=2 ; cascode, short L keeps the mirror pole high
XMN4 out vbcn yb vssa sg13_hv_nmos w=20u l=1u ng=2 ; matched to XMN3
XMN5 ya xa vssa vssa sg13_hv_nmos w=16u l=8u ng=2 ; 7.5 uA at 0.75 unit density for low gm, 128 um2 for flicker noise
XMN6 yb xa vssa vssa sg13_hv_nmos w=16u l=8u ng=2 ; matched to XMN5

.ends ota_n
