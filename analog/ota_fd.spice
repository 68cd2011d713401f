.subckt ota_fd VDDA VSS IB INP INN OUTP OUTN VOCM PH1 PH1B PH2 PH2B

* bias reference and cascode bias
* 10u/2u: unit pmos, 10 uA at about 1 V source-gate, long for mirror accuracy
xpref IB IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 10u/2u: one unit each, feeds the three bias diodes below
xpbn VBN IB VDDA VDDA sg13_hv_pmos w=10u l=2u
xpbnc VBNC IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 10u/8u: unit nmos sink, 10 uA at about 0.34 V saturation voltage (tt). 8 um long, so the folding sinks
* have half the gm per uA and twice the area they had at 4 um, which quarters their share of the offset
xnbn VBN VBN VSS VSS sg13_hv_nmos w=10u l=8u
* nmos cascode bias: a cascode replica at the cascodes' current density on a device in triode,
* so the folding nodes sit at the replica's drain, about 1.4 times the sinks' vdsat at every corner
* 10u/2u: half a cascode at half its current
xnbnc VBNC VBNC VBNX VSS sg13_hv_nmos w=10u l=2u
* 1u/3u: in triode with its gate at VBNC, lifts VBNX and the folding nodes to about 0.49 V (tt), 1.45 times
* the 8 um sinks' vdsat of 0.34 V
xnbnx VBNX VBNC VSS VSS sg13_hv_nmos w=1u l=3u
* 10u/8u: unit sink at the sinks' shape, pulls 10 uA through the pmos cascode diode
xnbpc VBPC VBN VSS VSS sg13_hv_nmos w=10u l=8u
* 2u/2u: weak diode near 1.5 V, leaves about 0.3 V across each top source
xpbpc VBPC VBPC VDDA VDDA sg13_hv_pmos w=2u l=2u

* input pair
* 60u/2u: six units, 60 uA tail
xptail TAIL IB VDDA VDDA sg13_hv_pmos w=60u l=2u ng=6
* 160u/1u: sixteen 10u fingers, 30 uA each at gm near 410 uS (gm/Id about 13, tt), bulk tied to the tail to
* save headroom. the pair's 4.5 mV um over 160 um2 gives 0.50 mV of input offset (sigma, both devices),
* against 1.01 mV at 40u/1u, and its higher gm shrinks the sinks' and top sources' shares; the hand
* estimate is 0.63 mV in all (pair 0.50, sinks 0.29, top sources 0.25, current factors 0.07) against the
* 0.8 mV budget, 0.65 mV over seeds 1 to 30. the larger pair also lowers its flicker noise by 4 in power;
* it adds about 0.25 pF at each summing node (4.4 pF of c2), and the loop keeps about 77 deg of margin
xpina FOLDA INP TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16
xpinb FOLDB INN TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16

* folding sinks, fixed part and common-mode controlled part
* 30u/8u: three units, 30 uA at about 0.34 V saturation voltage, gm near 145 uS (0.35 of the pair's)
xnsa FOLDA VBN VSS VSS sg13_hv_nmos w=30u l=8u ng=3
xnsb FOLDB VBN VSS VSS sg13_hv_nmos w=30u l=8u ng=3
* 20u/8u: two units, 20 uA under control of the common-mode loop, gm near 97 uS
xnca FOLDA VCMC VSS VSS sg13_hv_nmos w=20u l=8u ng=2
xncb FOLDB VCMC VSS VSS sg13_hv_nmos w=20u l=8u ng=2

* cascodes and top sources
* 20u/2u: 20 uA, gm ro near 200, the nmos side sets the output resistance
xncasa OUTN VBNC FOLDA VSS sg13_hv_nmos w=20u l=2u
xncasb OUTP VBNC FOLDB VSS sg13_hv_nmos w=20u l=2u
* 20u/2u: two units, 20 uA
xptopa TOPA IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
xptopb TOPB IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2
* 10u/1u: 20 uA, pmos gm ro is several hundred
xpcasa OUTN VBPC TOPA VDDA sg13_hv_pmos w=10u l=1u
xpcasb OUTP VBPC TOPB VDDA sg13_hv_pmos w=10u l=1u

* switched-capacitor common-mode feedback
* 12.12u square, 220 fF: sense caps, with the shared caps they pass about 0.6 of the
* output common mode onto the 0.5 pF of the controlled gates
xccp VCMC OUTP cap_cmim w=12.12u l=12.12u
xccn VCMC OUTN cap_cmim w=12.12u l=12.12u
* 6.06u by 12.12u, 110 fF: refreshed between VOCM and VBN in PH1, shared with the sense caps in PH2
xcsp CSTP CSBP cap_cmim w=6.06u l=12.12u
xcsn CSTN CSBN cap_cmim w=6.06u l=12.12u
xswtp CSTP VCMC PH2 PH2B VDDA VSS switch_tg
xswbp CSBP OUTP PH2 PH2B VDDA VSS switch_tg
xswtn CSTN VCMC PH2 PH2B VDDA VSS switch_tg
xswbn CSBN OUTN PH2 PH2B VDDA VSS switch_tg
xsrtp CSTP VBN PH1 PH1B VDDA VSS switch_tg
xsrbp CSBP VOCM PH1 PH1B VDDA VSS switch_tg
xsrtn CSTN VBN PH1 PH1B VDDA VSS switch_tg
xsrbn CSBN VOCM PH1 PH1B VDDA VSS switch_tg

* bottom plates and wires
xpccp OUTP VSS cparasitic c=11f
xpccn OUTN VSS cparasitic c=11f
xpcsp CSBP VSS cparasitic c=6f
xpcsn CSBN VSS cparasitic c=6f
xwoutp OUTP VSS cparasitic c=15f
xwoutn OUTN VSS cparasitic c=15f
xwcmc VCMC VSS cparasitic c=5f
.ends ota_fd
