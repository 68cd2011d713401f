.subckt ota_fd VDDA VSS IB INP INN OUTP OUTN VOCM PH1 PH1B PH2 PH2B

* bias reference and cascode bias
* 10u/2u: unit pmos, 10 uA at about 1 V source-gate, long for mirror accuracy
xpref IB IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 10u/2u: one unit each, feeds the three bias diodes below
xpbn VBN IB VDDA VDDA sg13_hv_pmos w=10u l=2u
xpbnc VBNC IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 10u/4u: unit nmos sink, 10 uA with about 0.2 V saturation voltage, long for output resistance
xnbn VBN VBN VSS VSS sg13_hv_nmos w=10u l=4u
* nmos cascode bias: a cascode replica at the cascodes' current density on a device in triode,
* so the folding nodes sit at the replica's drain, about 1.4 times the sinks' vdsat at every corner
* 10u/2u: half a cascode at half its current
xnbnc VBNC VBNC VBNX VSS sg13_hv_nmos w=10u l=2u
* 1u/2u: in triode with its gate at VBNC
xnbnx VBNX VBNC VSS VSS sg13_hv_nmos w=1u l=2u
* 10u/4u: unit sink, pulls 10 uA through the pmos cascode diode
xnbpc VBPC VBN VSS VSS sg13_hv_nmos w=10u l=4u
* 2u/2u: weak diode near 1.5 V, leaves about 0.3 V across each top source
xpbpc VBPC VBPC VDDA VDDA sg13_hv_pmos w=2u l=2u

* input pair
* 60u/2u: six units, 60 uA tail
xptail TAIL IB VDDA VDDA sg13_hv_pmos w=60u l=2u ng=6
* 40u/1u: moderate inversion at 30 uA for gm near 300 uS, bulk tied to the tail to save headroom
xpina FOLDA INP TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4
xpinb FOLDB INN TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4

* folding sinks, fixed part and common-mode controlled part
* 30u/4u: three units, 30 uA
xnsa FOLDA VBN VSS VSS sg13_hv_nmos w=30u l=4u ng=3
xnsb FOLDB VBN VSS VSS sg13_hv_nmos w=30u l=4u ng=3
* 20u/4u: two units, 20 uA under control of the common-mode loop
xnca FOLDA VCMC VSS VSS sg13_hv_nmos w=20u l=4u ng=2
xncb FOLDB VCMC VSS VSS sg13_hv_nmos w=20u l=4u ng=2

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
