* The cells of bench bias_start
* bias_gen
.subckt bias_gen VDDA VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 VOCM
xn1 ngate ngate VSS VSS sg13_hv_nmos w=4u l=4u
xn2 pgate ngate nsrc VSS sg13_hv_nmos w=16u l=4u ng=4
xrs nsrc nres VSS rsil w=0.5u l=780u
xrp nres VSS VSS rppd w=0.5u l=15.6u
xp1 ngate pgate VDDA VDDA sg13_hv_pmos w=8u l=4u
xp2 pgate pgate VDDA VDDA sg13_hv_pmos w=8u l=4u
xps1 start VSS VDDA VDDA sg13_hv_pmos w=0.5u l=40u
xns2 start ngate VSS VSS sg13_hv_nmos w=4u l=1u
xns3 pgate start VSS VSS sg13_hv_nmos w=2u l=1u
xo1 IB1 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo2 IB2 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo3 IB3 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo4 IB4 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo5 IB5 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo6 IB6 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo7 IB7 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo8 IB8 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xpo VOCM pgate VDDA VDDA sg13_hv_pmos w=8u l=4u
xd1 VOCM VOCM dmid VSS sg13_hv_nmos w=60u l=1u ng=2
xd2 dmid dmid VSS VSS sg13_hv_nmos w=60u l=1u ng=2
xcd VOCM VSS cap_cmim w=49u l=49u
xwn ngate VSS cparasitic c=40f
xwp pgate VSS cparasitic c=20f
.ends bias_gen
