* buffer_fine, fingers for the merge
.subckt buffer_fine VDDA VSS IB INP INN OUT CH CHB
X1 tail g1 fold1 tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 fold1 g1 tail tail sg13_hv_pmos ad=1.1p pd=6.2u as=2.5p ps=14.1u w=10u l=2u pre_layout=0
X3 tail g1 fold1 tail sg13_hv_pmos ad=0.7p pd=4.4u as=0.3p ps=2.6u w=10u l=2u m=2 pre_layout=0
X4 tail g1 fold1 tail sg13_hv_pmos ad=5p pd=30u as=6p ps=40u w=5u l=4u pre_layout=0
X5 VDDA VDDA VDDA VDDA sg13_hv_pmos ad=9p pd=50u as=9p ps=50u w=10u l=2u pre_layout=0
X6 VSS VSS VDDA VSS sg13_hv_nmos ad=9p pd=50u as=9p ps=50u w=10u l=2u pre_layout=0
X7 tail tail tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=0.35992n ps=1.52896m w=10u l=2u pre_layout=0
X8 src8 OUT cap_cmim l=37u w=37u
Cw0 CH CHB 1.57986e-14
.ends
