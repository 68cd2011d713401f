* coarse input buffer: folded cascode, pmos pair, monticelli class-ab output
.subckt buffer_coarse VDDA VSS IB INP INN OUT

* bias from the 10 uA sink
* 20u/2u: vov near 0.15 v so the tail keeps headroom at 1.5 v input
xpref IB IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
* 10u/2u at 10 uA: sink gate reference
xpbn vbn IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
xnbn vbn vbn VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* 2u/4u diode: sets the nmos cascode gate about 0.35 v above the sink gate
xpbnc vbnc IB VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1
xnbnc vbnc vbnc VSS VSS sg13_hv_nmos w=1u l=4u
* 1u/4u diode: pmos cascode gate about 0.4 v below the mirror gate
xnbpc vbpc vbn VSS VSS sg13_hv_nmos w=5u l=2u ng=1
xpbpc vbpc vbpc VDDA VDDA sg13_hv_pmos w=2u l=4u

* class-ab gate references, replicas of the output and floating pairs
xnbab vbpab vbn VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* 10u/0.5u: one third of the output pmos, 5 uA
xpd1 pd1 pd1 VDDA VDDA sg13_hv_pmos w=10u l=0.5u
xpd2 vbpab vbpab pd1 VDDA sg13_hv_pmos w=10u l=1u
xpbab vbnab IB VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1
xnd2 vbnab vbnab nd1 VSS sg13_hv_nmos w=4u l=1u
* 4u/0.5u: one third of the output nmos, 5 uA
xnd1 nd1 nd1 VSS VSS sg13_hv_nmos w=4u l=0.5u

* input pair
* 40u/2u ng=2 at 20 uA: tail
xptail tail IB VDDA VDDA sg13_hv_pmos w=40u l=2u ng=4
* 40u/1u: moderate inversion, bulk on source to keep vsg low at 1.5 v input
xp1 fold1 INN tail tail sg13_hv_pmos w=40u l=1u ng=4
xp2 fold2 INP tail tail sg13_hv_pmos w=40u l=1u ng=4

* folded cascode
* 20u/2u at 20 uA: sinks, 10 uA left for each cascode branch
xn3 fold1 vbn VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xn4 fold2 vbn VSS VSS sg13_hv_nmos w=20u l=2u ng=2
xn5 mirror vbnc fold1 VSS sg13_hv_nmos w=10u l=1u ng=2
xn6 gaten vbnc fold2 VSS sg13_hv_nmos w=10u l=1u ng=2
xp7 mirror vbpc top1 VDDA sg13_hv_pmos w=20u l=1u ng=2
xp8 gatep vbpc top2 VDDA sg13_hv_pmos w=20u l=1u ng=2
* 20u/2u: low-voltage cascode mirror, gates on the diode-side cascode drain
xp9 top1 mirror VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
xp10 top2 mirror VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2

* floating class-ab control
xpab gatep vbpab gaten VDDA sg13_hv_pmos w=10u l=1u
xnab gatep vbnab gaten VSS sg13_hv_nmos w=4u l=1u

* output stage
* 30u/0.5u and 12u/0.5u: three times the replicas, about 15 uA quiescent
xpo OUT gatep VDDA VDDA sg13_hv_pmos w=30u l=0.5u ng=3
xno OUT gaten VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2

* miller compensation
* 26u square: 1 pf to each output gate
xccp gatep OUT cap_cmim w=26u l=26u
xccn gaten OUT cap_cmim w=26u l=26u
* bottom plates on the output, about 10 percent of each cap
xcbot OUT VSS cparasitic c=200f
.ends buffer_coarse
