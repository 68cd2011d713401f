* constant-gm bias with start-up, 10 uA sinks and VOCM at half of VDDA
.subckt bias_gen VDDA VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 VOCM

* core
* 4u/4u: long for mirror matching, sets the unit for the 4x device below
xn1 ngate ngate VSS VSS sg13_hv_nmos w=4u l=4u
* four times the unit: gm = 2/rs (1 - 1/2) at K = 4
xn2 pgate ngate nsrc VSS sg13_hv_nmos w=16u l=4u ng=4
* rsil in series with rppd: its positive tempco offsets the pair's mobility, so the current stays flatter over temperature than with rhigh
xrs nsrc nres VSS rsil w=0.5u l=780u
* rppd trims the total to about 19 kohm for 10 uA at tt
xrp nres VSS VSS rppd w=0.5u l=15.6u
* 8u/4u pmos mirror: vsg near 1.1 V leaves headroom at 3.0 V
xp1 ngate pgate VDDA VDDA sg13_hv_pmos w=8u l=4u
xp2 pgate pgate VDDA VDDA sg13_hv_pmos w=8u l=4u

* start-up
* 0.5u/40u: sub-uA pull-up, always on
xps1 start VSS VDDA VDDA sg13_hv_pmos w=0.5u l=40u
* sensing the running core: ngate near 0.7 V pulls start to ground
xns2 start ngate VSS VSS sg13_hv_nmos w=4u l=1u
* kick: pulls pgate low while the core sits at zero
xns3 pgate start VSS VSS sg13_hv_nmos w=2u l=1u

* sink outputs
* same unit as xn1, one each
xo1 IB1 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo2 IB2 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo3 IB3 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo4 IB4 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo5 IB5 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo6 IB6 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo7 IB7 ngate VSS VSS sg13_hv_nmos w=4u l=4u
xo8 IB8 ngate VSS VSS sg13_hv_nmos w=4u l=4u

* vocm: half of VDDA, the middle of the ota output range at every corner, since the top of
* that range follows VDDA and the bottom is held near 0.7 V by the ota's cascode bias
* 0.5u/54u rhigh each, about 160 kohm: 10 uA, and 80 kohm recharges the plates within a phase
xrt VDDA VOCM VSS rhigh w=0.5u l=54u
xrb VOCM VSS VSS rhigh w=0.5u l=54u
* 3.6 pF decoupling for the switched-capacitor load, bottom plate on VSS
xcd VOCM VSS cap_cmim w=49u l=49u

* wire loads
xwn ngate VSS cparasitic c=40f
xwp pgate VSS cparasitic c=20f
.ends bias_gen
