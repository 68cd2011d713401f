.subckt comparator VDDA VSS IB INP INN LATCH Q QB

* bias
* 10u/2u: unit pmos, 10 uA reference as in ota_fd
xpref IB IB VDDA VDDA sg13_hv_pmos w=10u l=2u
* 20u/2u: two units, 20 uA preamplifier tail
xptail TAIL IB VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2

* preamplifier
* 20u/1u: 10 uA each, gm well above the load's net gm, bulk on the tail for headroom at 1.4 V common mode
xpina PA INP TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2
xpinb PB INN TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2
* 2u/2u: diode loads put PA and PB near 1.0 V, enough overdrive for the latch inputs
xnda PA PA VSS VSS sg13_hv_nmos w=2u l=2u
xndb PB PB VSS VSS sg13_hv_nmos w=2u l=2u
* 1u/2u: cross-coupled half of the diode, doubles the gain without hysteresis
xnxa PA PB VSS VSS sg13_hv_nmos w=1u l=2u
xnxb PB PA VSS VSS sg13_hv_nmos w=1u l=2u

* dynamic latch, reset while LATCH is low, decides on its rising edge
* 4u/0.5u: tail switch, short for a fast decision
xntail LT LATCH VSS VSS sg13_hv_nmos w=4u l=0.5u
* 4u/0.5u: input pair driven from the preamplifier
xnla XA PA LT VSS sg13_hv_nmos w=4u l=0.5u
xnlb XB PB LT VSS sg13_hv_nmos w=4u l=0.5u
* 2u/0.5u: cross-coupled nmos
xnca LP LN XA VSS sg13_hv_nmos w=2u l=0.5u
xncb LN LP XB VSS sg13_hv_nmos w=2u l=0.5u
* 2u/0.45u: cross-coupled pmos
xpca LP LN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xpcb LN LP VDDA VDDA sg13_hv_pmos w=2u l=0.45u
* 1u/0.45u: reset devices
xpra LP LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xprb LN LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xprxa XA LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xprxb XB LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* buffers give the latch nodes the same load whatever state the sr latch holds
* 1u/0.5u nmos, 2u/0.45u pmos: small inverters, both low during reset
xpia LPB LP VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xnia LPB LP VSS VSS sg13_hv_nmos w=1u l=0.5u
xpib LNB LN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xnib LNB LN VSS VSS sg13_hv_nmos w=1u l=0.5u

* nor sr latch, both inputs low during reset holds the last decision
* 4u/0.45u pmos in series, 2u/0.5u nmos: drive the dac switch gates within a few ns
xpq1 PQ LPB VDDA VDDA sg13_hv_pmos w=4u l=0.45u
xpq2 Q QB PQ VDDA sg13_hv_pmos w=4u l=0.45u
xnq1 Q LPB VSS VSS sg13_hv_nmos w=2u l=0.5u
xnq2 Q QB VSS VSS sg13_hv_nmos w=2u l=0.5u
xpqb1 PQB LNB VDDA VDDA sg13_hv_pmos w=4u l=0.45u
xpqb2 QB Q PQB VDDA sg13_hv_pmos w=4u l=0.45u
xnqb1 QB LNB VSS VSS sg13_hv_nmos w=2u l=0.5u
xnqb2 QB Q VSS VSS sg13_hv_nmos w=2u l=0.5u

* wires
xwpa PA VSS cparasitic c=5f
xwpb PB VSS cparasitic c=5f
xwlp LP VSS cparasitic c=5f
xwln LN VSS cparasitic c=5f
.ends comparator
