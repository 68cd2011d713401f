* coarse input buffer: folded cascode, pmos pair, monticelli class-ab output
.subckt buffer_coarse VDDA VSS IB INP INN OUT

* bias
* 20u/2u: reference diode at 10 uA, vov near 0.15 v so the tail keeps headroom
xpref IB IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
* 10u/2u: 5 uA into the sink reference
xpbn vbn IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 5u/2u: sink reference diode, a quarter of a sink
xnbn vbn vbn VSS VSS sg13_hv_nmos w=5u l=2u
* 5u/2u: 2.5 uA into the nmos cascode reference
xpbnc vbnc IB VDDA VDDA sg13_hv_pmos w=5u l=2u
* 0.5u/4u: weak diode, puts the folding nodes near 0.4 v
xnbnc vbnc vbnc VSS VSS sg13_hv_nmos w=0.5u l=4u
* 2.5u/2u: 2.5 uA out of the pmos cascode reference
xnbpc vbpc vbn VSS VSS sg13_hv_nmos w=2.5u l=2u
* 1.5u/4u: weak diode, leaves about 0.4 v across the top mirror
xpbpc vbpc vbpc VDDA VDDA sg13_hv_pmos w=1.5u l=4u

* class-ab references
* 2.5u/2u: 2.5 uA through the pmos replica stack
xnbab vbpab vbn VSS VSS sg13_hv_nmos w=2.5u l=2u
* 4u/1u: one sixth of the output pmos at one sixth of its current
xpd1 pd1 pd1 VDDA VDDA sg13_hv_pmos w=4u l=1u
* 5u/1u: half the floating pmos at half its current
xpd2 vbpab vbpab pd1 VDDA sg13_hv_pmos w=5u l=1u
* 5u/2u: 2.5 uA into the nmos replica stack
xpbab vbnab IB VDDA VDDA sg13_hv_pmos w=5u l=2u
* 2u/1u: half the floating nmos at half its current
xnd2 vbnab vbnab nd1 VSS sg13_hv_nmos w=2u l=1u
* 1.5u/1u: one sixth of the output nmos at one sixth of its current
xnd1 nd1 nd1 VSS VSS sg13_hv_nmos w=1.5u l=1u

* input pair
* 40u/2u: 20 uA tail
xptail tail IB VDDA VDDA sg13_hv_pmos w=40u l=2u ng=4
* 40u/1u: moderate inversion, bulk on source to keep vsg low at 1.5 v input
xp1 fold1 INN tail tail sg13_hv_pmos w=40u l=1u ng=4
xp2 fold2 INP tail tail sg13_hv_pmos w=40u l=1u ng=4

* folded cascode
* 20u/2u: 20 uA sinks, 10 uA left for each cascode branch
xn3 fold1 vbn VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xn4 fold2 vbn VSS VSS sg13_hv_nmos w=20u l=2u ng=2
* 10u/1u and 20u/1u: cascodes at 10 uA with about 0.15 v vdsat
xn5 mirror vbnc fold1 VSS sg13_hv_nmos w=10u l=1u ng=2
xn6 gaten vbnc fold2 VSS sg13_hv_nmos w=10u l=1u ng=2
xp7 mirror vbpc top1 VDDA sg13_hv_pmos w=20u l=1u ng=2
xp8 gatep vbpc top2 VDDA sg13_hv_pmos w=20u l=1u ng=2
* 20u/2u: low-voltage cascode mirror, gates on the diode-side cascode drain
xp9 top1 mirror VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
xp10 top2 mirror VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2

* floating class-ab control
* 10u/1u and 4u/1u: twice the replica stack devices at twice their current
xpab gatep vbpab gaten VDDA sg13_hv_pmos w=10u l=1u
xnab gatep vbnab gaten VSS sg13_hv_nmos w=4u l=1u

* output stage
* 24u/1u and 9u/1u: six times the replicas, about 15 uA quiescent, long enough
* that their gate drive leaves the cascodes saturated at ff
xpo OUT gatep VDDA VDDA sg13_hv_pmos w=24u l=1u ng=3
xno OUT gaten VSS VSS sg13_hv_nmos w=9u l=1u ng=3

* compensation
* 37u square: 2 pf each, fed to the cascode sources to avoid the right-half-plane zero
xccp top2 OUT cap_cmim w=37u l=37u
xccn fold2 OUT cap_cmim w=37u l=37u
* bottom plates on the output, about 10 percent of each cap
xcbot OUT VSS cparasitic c=400f

* wire loads
xwtail tail VSS cparasitic c=10f
xwfold1 fold1 VSS cparasitic c=10f
xwfold2 fold2 VSS cparasitic c=10f
xwtop1 top1 VSS cparasitic c=10f
xwtop2 top2 VSS cparasitic c=10f
xwgatep gatep VSS cparasitic c=10f
xwgaten gaten VSS cparasitic c=10f
xwout OUT VSS cparasitic c=10f
.ends buffer_coarse
