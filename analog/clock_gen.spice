* non-overlapping phases, delayed phases, comparator latch and chopper drive
.subckt clock_gen VDDA VSS CLK CHOP PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB LATCH CH CHB

* clock inversion
* 1u/0.45u and 2u/0.4u: minimum logic gate, pmos doubled for a mid-rail threshold
xnclk clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
xpclk clkb CLK VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* phase 1 gate, x1 = nor(clkb, fb2)
* 1u/0.45u nmos in parallel, 4u/0.4u pmos in series: two stacked pmos need twice the width
xnx1a x1 clkb VSS VSS sg13_hv_nmos w=1u l=0.45u
xnx1b x1 fb2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpx1a sx1 clkb VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xpx1b x1 fb2 sx1 VDDA sg13_hv_pmos w=4u l=0.4u

* phase 2 gate, x2 = nor(CLK, fb1)
* sized as the phase 1 gate
xnx2a x2 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
xnx2b x2 fb1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpx2a sx2 CLK VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xpx2b x2 fb1 sx2 VDDA sg13_hv_pmos w=4u l=0.4u

* phase 1 buffers
* 2u/0.45u and 4u/0.4u: pre-drivers, about a third of the output stage
xna1 a1 x1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpa1 a1 x1 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnb1 b1 a1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpb1 b1 a1 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
* 6u/0.45u and 12u/0.4u: 0.2 pF of switch gates and wire in about 1 ns
xnph1 PH1 a1 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph1 PH1 a1 VDDA VDDA sg13_hv_pmos w=12u l=0.4u
xnph1b PH1B b1 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph1b PH1B b1 VDDA VDDA sg13_hv_pmos w=12u l=0.4u

* phase 1 delay to PH1D
* 0.5u/5u and 1u/5u: starved stage, its delay into the mos load sets PH1D about 15 ns behind PH1
xnd1 e1 b1 VSS VSS sg13_hv_nmos w=0.5u l=5u
xpd1 e1 b1 VDDA VDDA sg13_hv_pmos w=1u l=5u
* 6u/6u nmos gate as the delay load
xcd1 VSS e1 VSS VSS sg13_hv_nmos w=6u l=6u
xnf1 f1 e1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpf1 f1 e1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
* pre-drivers as for PH1
xng1 g1 f1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpg1 g1 f1 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnh1 h1 g1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xph1 h1 g1 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
* output stage as for PH1
xnph1d PH1D g1 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph1d PH1D g1 VDDA VDDA sg13_hv_pmos w=12u l=0.4u
xnph1db PH1DB h1 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph1db PH1DB h1 VDDA VDDA sg13_hv_pmos w=12u l=0.4u

* non-overlap delay, taken from the loaded PH1D so that its slow edge counts
* 0.5u/6u and 1u/6u into 6u/6u: about 20 ns
xnn1 k1 PH1D VSS VSS sg13_hv_nmos w=0.5u l=6u
xpn1 k1 PH1D VDDA VDDA sg13_hv_pmos w=1u l=6u
xcn1 VSS k1 VSS VSS sg13_hv_nmos w=6u l=6u
xnm1 fb1 k1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpm1 fb1 k1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* phase 2 buffers
* sized as phase 1
xna2 a2 x2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpa2 a2 x2 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnb2 b2 a2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpb2 b2 a2 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnph2 PH2 a2 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph2 PH2 a2 VDDA VDDA sg13_hv_pmos w=12u l=0.4u
xnph2b PH2B b2 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph2b PH2B b2 VDDA VDDA sg13_hv_pmos w=12u l=0.4u

* phase 2 delay to PH2D
* sized as phase 1
xnd2 e2 b2 VSS VSS sg13_hv_nmos w=0.5u l=5u
xpd2 e2 b2 VDDA VDDA sg13_hv_pmos w=1u l=5u
xcd2 VSS e2 VSS VSS sg13_hv_nmos w=6u l=6u
xnf2 f2 e2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpf2 f2 e2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xng2 g2 f2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpg2 g2 f2 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnh2 h2 g2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xph2 h2 g2 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnph2d PH2D g2 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph2d PH2D g2 VDDA VDDA sg13_hv_pmos w=12u l=0.4u
xnph2db PH2DB h2 VSS VSS sg13_hv_nmos w=6u l=0.45u
xpph2db PH2DB h2 VDDA VDDA sg13_hv_pmos w=12u l=0.4u

* phase 2 non-overlap delay
* sized as phase 1
xnn2 k2 PH2D VSS VSS sg13_hv_nmos w=0.5u l=6u
xpn2 k2 PH2D VDDA VDDA sg13_hv_pmos w=1u l=6u
xcn2 VSS k2 VSS VSS sg13_hv_nmos w=6u l=6u
xnm2 fb2 k2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpm2 fb2 k2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* latch, high from the fall of PH1 to the fall of PH2: latchb = aoi21(clkb, a1, b2)
* 2u/0.45u stacked nmos pair, 1u/0.45u single nmos, 4u/0.4u pmos in the two-high stack
xnl1 sl clkb VSS VSS sg13_hv_nmos w=2u l=0.45u
xnl2 latchb a1 sl VSS sg13_hv_nmos w=2u l=0.45u
xnl3 latchb b2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpl1 pl clkb VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xpl2 pl a1 VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xpl3 latchb b2 pl VDDA sg13_hv_pmos w=4u l=0.4u
* 3u/0.45u and 6u/0.4u: one comparator latch and its wire
xnlat LATCH latchb VSS VSS sg13_hv_nmos w=3u l=0.45u
xplat LATCH latchb VDDA VDDA sg13_hv_pmos w=6u l=0.4u

* chopper flip-flop, loads CHOP on the rise of b2 at the start of PH2
* the master stage is dynamic: it holds for one phase of 4 us only, and without a keeper the operating point
* stays unique, because an extra bistable loop here made the dc solution fail at tt
* 1u/0.45u and 2u/0.4u: minimum logic, it switches every fourth cycle
xntm m1 a2 CHOP VSS sg13_hv_nmos w=1u l=0.45u
xptm m1 b2 CHOP VDDA sg13_hv_pmos w=2u l=0.4u
xnma m2 m1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpma m2 m1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xnts s1 b2 m2 VSS sg13_hv_nmos w=1u l=0.45u
xpts s1 a2 m2 VDDA sg13_hv_pmos w=2u l=0.4u
xnsa s2 s1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpsa s2 s1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xnsb s3 s2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpsb s3 s2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xntg s1 a2 s3 VSS sg13_hv_nmos w=1u l=0.45u
xptg s1 b2 s3 VDDA sg13_hv_pmos w=2u l=0.4u
* chopper outputs, CH = CHOP as loaded
* 4u/0.45u and 8u/0.4u: the chopper switches of both fine buffers and the wire
xnch CH s1 VSS VSS sg13_hv_nmos w=4u l=0.45u
xpch CH s1 VDDA VDDA sg13_hv_pmos w=8u l=0.4u
xnchb CHB s2 VSS VSS sg13_hv_nmos w=4u l=0.45u
xpchb CHB s2 VDDA VDDA sg13_hv_pmos w=8u l=0.4u
.ends clock_gen
