* buffer_fine and a bias cell for the noise post script
.subckt bias_gen VDDA VSS IB
X1 tail g1 fold1 tail sg13_hv_pmos w=10u l=2u
.ends
.subckt buffer_fine VDDA VSS IB INP INN OUT CH CHB
X1 tail g1 fold1 tail sg13_hv_pmos ad=6.6p pd=39.18u as=3.3p ps=19.18u w=30u l=2u ng=3 pre_layout=0
X2 fold1 g1 tail tail sg13_hv_pmos ad=3.3p pd=19.18u as=6.6p ps=39.18u w=30u l=2u ng=3 pre_layout=0
X3 tail g2 fold2 tail sg13_hv_pmos ad=6.6p pd=39.18u as=3.3p ps=19.18u w=30u l=2u ng=3 pre_layout=0
X4 src5 CH fold1 VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X5 src6 CHB fold1 VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X6 src8 OUT cap_cmim l=37u w=37u
.ends
