* chopped fine input buffer: folded cascode, pmos pair, monticelli class-ab output
.subckt buffer_fine VDDA VSS IB INP INN OUT CH CHB

* bias
* 20u/2u: reference diode at 10 uA, vov near 0.15 v so the tail keeps headroom
xpref IB IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
* 10u/2u: 5 uA into the sink reference
xpbn vbn IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 15u/12u: sink reference diode, same length as the sinks
xnbn vbn vbn VSS VSS sg13_hv_nmos w=15u l=12u
* 5u/2u: 2.5 uA into the nmos cascode reference
xpbnc vbnc IB VDDA VDDA sg13_hv_pmos w=5u l=2u
* 0.5u/4u: weak diode, puts the folding nodes near 0.45 v
xnbnc vbnc vbnc VSS VSS sg13_hv_nmos w=0.5u l=4u
* 7.5u/12u: 2.5 uA out of the pmos cascode reference
xnbpc vbpc vbn VSS VSS sg13_hv_nmos w=7.5u l=12u
* 1.25u/4u: weak diode, splits the headroom between the top mirror and the cascode
xpbpc vbpc vbpc VDDA VDDA sg13_hv_pmos w=1.25u l=4u

* class-ab references
* 7.5u/12u: 2.5 uA through the pmos replica stack
xnbab vbpab vbn VSS VSS sg13_hv_nmos w=7.5u l=12u
* 4u/1u: one sixth of the output pmos at one sixth of its current
xpd1 pd1 pd1 VDDA VDDA sg13_hv_pmos w=4u l=1u
* 5u/1u: a quarter of the floating pmos at a quarter of its current
xpd2 vbpab vbpab pd1 VDDA sg13_hv_pmos w=5u l=1u
* 5u/2u: 2.5 uA into the nmos replica stack
xpbab vbnab IB VDDA VDDA sg13_hv_pmos w=5u l=2u
* 2u/1u: a quarter of the floating nmos at a quarter of its current
xnd2 vbnab vbnab nd1 VSS sg13_hv_nmos w=2u l=1u
* 1.5u/1u: one sixth of the output nmos at one sixth of its current
xnd1 nd1 nd1 VSS VSS sg13_hv_nmos w=1.5u l=1u

* input chopper
* 4u/0.45u and 8u/0.4u: about 0.7 kohm, thermal noise below 3 nV/rtHz each
xchi1n INN CH g1 VSS sg13_hv_nmos w=4u l=0.45u
xchi1p INN CHB g1 VDDA sg13_hv_pmos w=8u l=0.4u
xchi2n INP CH g2 VSS sg13_hv_nmos w=4u l=0.45u
xchi2p INP CHB g2 VDDA sg13_hv_pmos w=8u l=0.4u
xchi3n INP CHB g1 VSS sg13_hv_nmos w=4u l=0.45u
xchi3p INP CH g1 VDDA sg13_hv_pmos w=8u l=0.4u
xchi4n INN CHB g2 VSS sg13_hv_nmos w=4u l=0.45u
xchi4p INN CH g2 VDDA sg13_hv_pmos w=8u l=0.4u

* input pair
* 80u/2u: 40 uA tail, set by the thermal noise of the pair
xptail tail IB VDDA VDDA sg13_hv_pmos w=80u l=2u ng=8
* 160u/2u: near weak inversion, 320 um2 for flicker noise, bulk on source to keep vsg low at 1.5 v input
xp1 fold1 g1 tail tail sg13_hv_pmos w=160u l=2u ng=16
xp2 fold2 g2 tail tail sg13_hv_pmos w=160u l=2u ng=16

* sinks and top mirror, inside the output chopper
* 90u/12u: 30 uA each, leaves 10 uA per cascode branch, long for low flicker noise
xn3 fold1 vbn VSS VSS sg13_hv_nmos w=90u l=12u ng=6
xn4 fold2 vbn VSS VSS sg13_hv_nmos w=90u l=12u ng=6
* 12u/4u: 10 uA low-voltage cascode mirror, long for flicker noise, small enough that its pole stays well above the crossover
xp9 top1 mirror VDDA VDDA sg13_hv_pmos w=12u l=4u ng=2
xp10 top2 mirror VDDA VDDA sg13_hv_pmos w=12u l=4u ng=2

* output chopper at the nmos cascode sources
* 2u/0.45u: about 300 ohm, small against 1/gm of the cascode
xchn1 fold1 CH src5 VSS sg13_hv_nmos w=2u l=0.45u
xchn2 fold2 CH src6 VSS sg13_hv_nmos w=2u l=0.45u
xchn3 fold1 CHB src6 VSS sg13_hv_nmos w=2u l=0.45u
xchn4 fold2 CHB src5 VSS sg13_hv_nmos w=2u l=0.45u

* output chopper at the pmos cascode sources
* 4u/0.4u: about the resistance of the nmos side
xchp1 top1 CHB src7 VDDA sg13_hv_pmos w=4u l=0.4u
xchp2 top2 CHB src8 VDDA sg13_hv_pmos w=4u l=0.4u
xchp3 top1 CH src8 VDDA sg13_hv_pmos w=4u l=0.4u
xchp4 top2 CH src7 VDDA sg13_hv_pmos w=4u l=0.4u

* cascodes
* 20u/1u and 40u/1u: 10 uA each, gm high enough that the compensation caps see low-impedance
* sources, which keeps the gain margin of the unloaded buffer above 6 dB
xn5 mirrorn vbnc src5 VSS sg13_hv_nmos w=20u l=1u ng=2
xn6 gaten vbnc src6 VSS sg13_hv_nmos w=20u l=1u ng=2
xp7 mirror vbpc src7 VDDA sg13_hv_pmos w=40u l=1u ng=4
xp8 gatep vbpc src8 VDDA sg13_hv_pmos w=40u l=1u ng=4

* floating class-ab control and its copy on the diode side
* the copy holds both cascode pairs at equal drain voltages, because the sinks and the
* mirror would otherwise turn the drain difference into an offset that chopping cannot remove
* 20u/1u and 8u/1u: four times the replica stack devices at four times their current
xpf mirror vbpab mirrorn VDDA sg13_hv_pmos w=20u l=1u
xnf mirror vbnab mirrorn VSS sg13_hv_nmos w=8u l=1u
xpab gatep vbpab gaten VDDA sg13_hv_pmos w=20u l=1u
xnab gatep vbnab gaten VSS sg13_hv_nmos w=8u l=1u

* output stage
* 24u/1u and 9u/1u: six times the replicas, about 20 uA quiescent, long enough
* that their gate drive leaves the cascodes saturated at ff
xpo OUT gatep VDDA VDDA sg13_hv_pmos w=24u l=1u ng=3
xno OUT gaten VSS VSS sg13_hv_nmos w=9u l=1u ng=3

* compensation
* 37u square: 2 pf each, fed to the cascode sources to avoid the right-half-plane zero
xccp src8 OUT cap_cmim w=37u l=37u
xccn src6 OUT cap_cmim w=37u l=37u
.ends buffer_fine
