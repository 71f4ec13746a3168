* core, extracted by Magic
.subckt core a b c vdda vssa
X0 vssa vssa cap_cmim l=36.5u w=36.5u
X1 a b c vssa sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X2 c b a vssa sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=ten l=1u pre_layout=0
X3 a b c vssa sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
X4 vdda vdda vdda vdda sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1u pre_layout=0
X5 c a vdda vdda sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
C0 a vssa 1.5f
.ends core
