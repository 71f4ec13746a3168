* PMOS-input folded-cascode OTA

.subckt ota_p inp inn out vbn vbp vbcn vbcp vdda vssa

* tail
XMT tail vbp vdda vdda sg13_hv_pmos w=192u l=4u ng=16 ; four PMOS units, 40 uA, most of the folding current goes to the pair for gm

* input pair, bulk on the tail to remove the body effect at 1.85 V input
XM1 fa inp tail tail sg13_hv_pmos w=300u l=1u ng=30 ; deep in weak inversion, so the pair's gm outweighs the folding sinks' in the noise, 300 um2
XM2 fb inn tail tail sg13_hv_pmos w=300u l=1u ng=30 ; matched to XM1

* folding sinks
XMN1 fa vbn vssa vssa sg13_hv_nmos w=40u l=8u ng=5 ; 2.5 NMOS units, 25 uA, 5 uA above the pair, 320 um2
XMN2 fb vbn vssa vssa sg13_hv_nmos w=40u l=8u ng=5 ; matched to XMN1

* NMOS cascodes
XMC1 xa vbcn fa vssa sg13_hv_nmos w=40u l=2u ng=4 ; L of 2 um for output resistance at the bottom of the swing
XMC2 out vbcn fb vssa sg13_hv_nmos w=40u l=2u ng=4 ; matched to XMC1

* wide-swing cascode mirror
XMP3 xa vbcp ya vdda sg13_hv_pmos w=80u l=1u ng=8 ; high density for a low saturation voltage at the top of the swing
XMP4 out vbcp yb vdda sg13_hv_pmos w=80u l=1u ng=8 ; matched to XMP3
XMP5 ya xa vdda vdda sg13_hv_pmos w=30u l=5u ng=3 ; 5 uA at unit density, the lowest gm the cascode bias allows, 150 um2
XMP6 yb xa vdda vdda sg13_hv_pmos w=30u l=5u ng=3 ; matched to XMP5

.ends ota_p
