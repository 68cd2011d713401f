* coarse and fine buffer enables within PH1D, and the input selection
.subckt buffer_timing VDDA VSS IB PH1D SHORT CALLOW FALLOW ENC ENCB ENF ENFB SEL SELB

* reference from the 10 uA sink at IB
* 8u/4u diode: long for mirror accuracy, vsg about 1.1 V
xpref IB IB VDDA VDDA sg13_hv_pmos w=8u l=4u
xwib IB VSS cparasitic c=20f

* ramp currents, 0.5 uA each
* 0.4u/4u: one twentieth of the diode, same length
xpsc rampc IB VDDA VDDA sg13_hv_pmos w=0.4u l=4u
xpsf rampf IB VDDA VDDA sg13_hv_pmos w=0.4u l=4u

* ramp capacitors, three and two units of 10.9u x 10.9u (0.18 pF each), bottom plates on VSS
* the coarse ramp crosses mid-rail after about 1.5 us and the fine ramp after about 1.0 us
xcc1 rampc VSS cap_cmim w=10.9u l=10.9u
xcc2 rampc VSS cap_cmim w=10.9u l=10.9u
xcc3 rampc VSS cap_cmim w=10.9u l=10.9u
xcf1 rampf VSS cap_cmim w=10.9u l=10.9u
xcf2 rampf VSS cap_cmim w=10.9u l=10.9u

* ramp reset while PH1D is low
* 1u/0.45u and 2u/0.4u: local ph1db
xnpb ph1db PH1D VSS VSS sg13_hv_nmos w=1u l=0.45u
xppb ph1db PH1D VDDA VDDA sg13_hv_pmos w=2u l=0.4u
* 1u/0.45u: empties 0.5 pF within about 20 ns after PH1D falls
xnrc rampc ph1db VSS VSS sg13_hv_nmos w=1u l=0.45u
xnrf rampf ph1db VSS VSS sg13_hv_nmos w=1u l=0.45u

* threshold inverters near mid-rail, then restored edges
* 0.5u/1u and 2u/1u: pmos about four times the nmos for a threshold near VDDA/2, long to limit the crowbar on the slow ramp
xntc tcb rampc VSS VSS sg13_hv_nmos w=0.5u l=1u
xptc tcb rampc VDDA VDDA sg13_hv_pmos w=2u l=1u
xntf tfb rampf VSS VSS sg13_hv_nmos w=0.5u l=1u
xptf tfb rampf VDDA VDDA sg13_hv_pmos w=2u l=1u
* 1u/0.45u and 2u/0.4u: minimum logic
xnc tc tcb VSS VSS sg13_hv_nmos w=1u l=0.45u
xpc tc tcb VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* coarse enable: encb = nand3(PH1D, CALLOW, nand(tc, FALLOW))
* 1u/0.45u stacked pair at 2u, 2u/0.4u pmos in parallel
xnu1 u tc su VSS sg13_hv_nmos w=2u l=0.45u
xnu2 su FALLOW VSS VSS sg13_hv_nmos w=2u l=0.45u
xpu1 u tc VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xpu2 u FALLOW VDDA VDDA sg13_hv_pmos w=2u l=0.4u
* 3u/0.45u for the three-high nmos stack
xne1 ENCB PH1D se1 VSS sg13_hv_nmos w=3u l=0.45u
xne2 se1 CALLOW se2 VSS sg13_hv_nmos w=3u l=0.45u
xne3 se2 u VSS VSS sg13_hv_nmos w=3u l=0.45u
xpe1 ENCB PH1D VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xpe2 ENCB CALLOW VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xpe3 ENCB u VDDA VDDA sg13_hv_pmos w=2u l=0.4u
* 2u/0.45u and 4u/0.4u: the coarse switches of both legs
xnenc ENC ENCB VSS VSS sg13_hv_nmos w=2u l=0.45u
xpenc ENC ENCB VDDA VDDA sg13_hv_pmos w=4u l=0.4u

* fine enable: enfb = nand3(PH1D, FALLOW, nand(tfb, CALLOW))
* sized as the coarse enable
xnv1 v tfb sv VSS sg13_hv_nmos w=2u l=0.45u
xnv2 sv CALLOW VSS VSS sg13_hv_nmos w=2u l=0.45u
xpv1 v tfb VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xpv2 v CALLOW VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xnf1 ENFB PH1D sf1 VSS sg13_hv_nmos w=3u l=0.45u
xnf2 sf1 FALLOW sf2 VSS sg13_hv_nmos w=3u l=0.45u
xnf3 sf2 v VSS VSS sg13_hv_nmos w=3u l=0.45u
xpf1 ENFB PH1D VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xpf2 ENFB FALLOW VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xpf3 ENFB v VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xnenf ENF ENFB VSS VSS sg13_hv_nmos w=2u l=0.45u
xpenf ENF ENFB VDDA VDDA sg13_hv_pmos w=4u l=0.4u

* input selection, SEL = not SHORT
* 1u/0.45u and 2u/0.4u: pre-inverter for SELB
xnsh shortb SHORT VSS VSS sg13_hv_nmos w=1u l=0.45u
xpsh shortb SHORT VDDA VDDA sg13_hv_pmos w=2u l=0.4u
* 2u/0.45u and 4u/0.4u: the input mux switches of both legs
xnsel SEL SHORT VSS VSS sg13_hv_nmos w=2u l=0.45u
xpsel SEL SHORT VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnselb SELB shortb VSS VSS sg13_hv_nmos w=2u l=0.45u
xpselb SELB shortb VDDA VDDA sg13_hv_pmos w=4u l=0.4u
.ends buffer_timing
