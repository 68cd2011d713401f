* VDDA logic down to 1.2 V
.subckt level_down VDDA VDDD VSS IN OUT
* VDDA stays a port for the common level shifter interface, no device uses it

* hv inverters on VDDD, so the VDDA-level input never stresses a thin oxide
* 1u/0.45u and 2u/0.4u: the input stage sees only the comparator's full swing
xn1 mid IN VSS VSS sg13_hv_nmos w=1u l=0.45u
xp1 mid IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u
* 2u/0.45u and 4u/0.4u: drives the controller's bs input and its pin load
xn2 OUT mid VSS VSS sg13_hv_nmos w=2u l=0.45u
xp2 OUT mid VDDD VDDD sg13_hv_pmos w=4u l=0.4u
.ends level_down
