* hv transmission gate
.subckt switch_tg A B EN ENB VDDA VSS
* 4u/0.45u: about 1.5 kohm over 0.5 to 1.5 V, low injection on 0.5 pF
xn A EN B VSS sg13_hv_nmos w=4u l=0.45u ng=2
* pmos twice as wide to balance the mid-rail resistance
xp A ENB B VDDA sg13_hv_pmos w=8u l=0.4u ng=2
.ends switch_tg
