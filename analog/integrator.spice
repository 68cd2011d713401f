* int1's capacitor and switch network, everything of int1 but its OTA. the channel's integrator and
* the OTA benches (ota_gain, ota_loop, ota_offset) take this one copy, so the benches load the OTA as
* the channel does. the benches tie the delayed phases to PH1 and PH2
.subckt int1_net VDDA VSS VOCM INP INN DACP DACN SUMP SUMN OUTP OUTN PH1 PH1B PH1D PH1DB
+ PH2 PH2B PH2D PH2DB RST RSTB

* top plates to VOCM while sampling, to the summing nodes while integrating
xtvp TOPP VOCM PH1 PH1B VDDA VSS switch_tg
xtsp TOPP SUMP PH2 PH2B VDDA VSS switch_tg
xtvn TOPN VOCM PH1 PH1B VDDA VSS switch_tg
xtsn TOPN SUMN PH2 PH2B VDDA VSS switch_tg

* reset only in PH1 of a reset cycle, two gates in series instead of logic
xrsp SUMP RMIDP RST RSTB VDDA VSS switch_tg
xrpp RMIDP OUTP PH1 PH1B VDDA VSS switch_tg
xrsn SUMN RMIDN RST RSTB VDDA VSS switch_tg
xrpn RMIDN OUTN PH1 PH1B VDDA VSS switch_tg

* c1: 9 units of 55 fF, samples the input and carries the dac, a1 = b1 = 9/80
xsip BOTP INP PH1D PH1DB VDDA VSS switch_tg
xsdp BOTP DACP PH2D PH2DB VDDA VSS switch_tg
xsin BOTN INN PH1D PH1DB VDDA VSS switch_tg
xsdn BOTN DACN PH2D PH2DB VDDA VSS switch_tg
xc1p1 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p2 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p3 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p4 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p5 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p6 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p7 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p8 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1n1 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n2 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n3 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n4 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n5 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n6 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n7 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n8 TOPN BOTN cap_cmim w=6.06u l=6.06u
xc1n9 TOPN BOTN cap_cmim w=6.06u l=6.06u
xpc1p BOTP VSS cparasitic c=25f
xpc1n BOTN VSS cparasitic c=25f

* c2: 80 units of 55 fF
xc2p1 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p2 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p3 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p4 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p5 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p6 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p7 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p8 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p9 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p10 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p11 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p12 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p13 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p14 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p15 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p16 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p17 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p18 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p19 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p20 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p21 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p22 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p23 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p24 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p25 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p26 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p27 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p28 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p29 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p30 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p31 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p32 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p33 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p34 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p35 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p36 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p37 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p38 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p39 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p40 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p41 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p42 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p43 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p44 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p45 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p46 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p47 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p48 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p49 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p50 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p51 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p52 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p53 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p54 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p55 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p56 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p57 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p58 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p59 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p60 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p61 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p62 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p63 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p64 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p65 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p66 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p67 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p68 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p69 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p70 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p71 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p72 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p73 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p74 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p75 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p76 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p77 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p78 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p79 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2p80 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2n1 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n2 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n3 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n4 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n5 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n6 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n7 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n8 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n9 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n10 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n11 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n12 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n13 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n14 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n15 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n16 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n17 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n18 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n19 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n20 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n21 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n22 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n23 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n24 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n25 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n26 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n27 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n28 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n29 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n30 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n31 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n32 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n33 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n34 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n35 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n36 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n37 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n38 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n39 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n40 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n41 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n42 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n43 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n44 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n45 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n46 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n47 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n48 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n49 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n50 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n51 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n52 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n53 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n54 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n55 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n56 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n57 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n58 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n59 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n60 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n61 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n62 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n63 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n64 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n65 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n66 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n67 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n68 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n69 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n70 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n71 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n72 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n73 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n74 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n75 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n76 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n77 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n78 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n79 SUMN OUTN cap_cmim w=6.06u l=6.06u
xc2n80 SUMN OUTN cap_cmim w=6.06u l=6.06u
xpc2p OUTP VSS cparasitic c=220f
xpc2n OUTN VSS cparasitic c=220f

* wires
xwtp TOPP VSS cparasitic c=10f
xwtn TOPN VSS cparasitic c=10f
xwsp SUMP VSS cparasitic c=20f
xwsn SUMN VSS cparasitic c=20f
xwop OUTP VSS cparasitic c=30f
xwon OUTN VSS cparasitic c=30f
.ends int1_net

.subckt integrator VDDA VSS IB VOCM VREF INP INN DACP DACN OUTP OUTN PH1 PH1B PH1D PH1DB
+ PH2 PH2B PH2D PH2DB RST RSTB stage=1

* the positive side's charge lands on SUMP, which OUTP closes through c2 or c5
xota VDDA VSS IB SUMN SUMP OUTP OUTN VOCM PH1 PH1B PH2 PH2B ota_fd

* stage 1 is int1 (c1, c2) in int1_net above, stage 2 is int2 (c3, c4, c5)
.if (stage == 1)

xnet VDDA VSS VOCM INP INN DACP DACN SUMP SUMN OUTP OUTN PH1 PH1B PH1D PH1DB
+ PH2 PH2B PH2D PH2DB RST RSTB int1_net

.else

* top plates to VOCM while sampling, to the summing nodes while integrating
xtvp TOPP VOCM PH1 PH1B VDDA VSS switch_tg
xtsp TOPP SUMP PH2 PH2B VDDA VSS switch_tg
xtvn TOPN VOCM PH1 PH1B VDDA VSS switch_tg
xtsn TOPN SUMN PH2 PH2B VDDA VSS switch_tg

* reset only in PH1 of a reset cycle, two gates in series instead of logic
xrsp SUMP RMIDP RST RSTB VDDA VSS switch_tg
xrpp RMIDP OUTP PH1 PH1B VDDA VSS switch_tg
xrsn SUMN RMIDN RST RSTB VDDA VSS switch_tg
xrpn RMIDN OUTN PH1 PH1B VDDA VSS switch_tg

* int2's network: c3, c4, c5

* c3: 45 units of 10 fF, samples int1 and returns to VREF, c1 = 45/100
xs3ip BOT3P INP PH1D PH1DB VDDA VSS switch_tg
xs3rp BOT3P VREF PH2D PH2DB VDDA VSS switch_tg
xs3in BOT3N INN PH1D PH1DB VDDA VSS switch_tg
xs3rn BOT3N VREF PH2D PH2DB VDDA VSS switch_tg
xc3p1 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p2 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p3 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p4 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p5 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p6 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p7 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p8 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p9 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p10 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p11 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p12 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p13 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p14 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p15 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p16 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p17 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p18 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p19 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p20 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p21 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p22 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p23 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p24 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p25 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p26 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p27 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p28 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p29 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p30 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p31 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p32 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p33 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p34 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p35 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p36 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p37 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p38 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p39 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p40 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p41 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p42 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p43 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p44 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3p45 TOPP BOT3P cap_cmim w=2.58u l=2.58u
xc3n1 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n2 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n3 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n4 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n5 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n6 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n7 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n8 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n9 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n10 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n11 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n12 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n13 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n14 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n15 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n16 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n17 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n18 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n19 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n20 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n21 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n22 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n23 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n24 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n25 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n26 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n27 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n28 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n29 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n30 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n31 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n32 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n33 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n34 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n35 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n36 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n37 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n38 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n39 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n40 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n41 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n42 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n43 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n44 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xc3n45 TOPN BOT3N cap_cmim w=2.58u l=2.58u
xpc3p BOT3P VSS cparasitic c=22f
xpc3n BOT3N VSS cparasitic c=22f

* c4: 18 units of 10 fF, rests at VREF and takes the dac level, a2 = 18/100
xs4rp BOT4P VREF PH1D PH1DB VDDA VSS switch_tg
xs4dp BOT4P DACP PH2D PH2DB VDDA VSS switch_tg
xs4rn BOT4N VREF PH1D PH1DB VDDA VSS switch_tg
xs4dn BOT4N DACN PH2D PH2DB VDDA VSS switch_tg
xc4p1 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p2 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p3 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p4 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p5 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p6 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p7 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p8 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p9 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p10 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p11 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p12 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p13 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p14 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p15 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p16 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p17 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p18 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4n1 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n2 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n3 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n4 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n5 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n6 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n7 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n8 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n9 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n10 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n11 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n12 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n13 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n14 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n15 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n16 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n17 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xc4n18 TOPN BOT4N cap_cmim w=2.58u l=2.58u
xpc4p BOT4P VSS cparasitic c=9f
xpc4n BOT4N VSS cparasitic c=9f

* c5: 100 units of 10 fF
xc5p1 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p2 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p3 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p4 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p5 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p6 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p7 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p8 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p9 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p10 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p11 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p12 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p13 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p14 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p15 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p16 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p17 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p18 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p19 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p20 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p21 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p22 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p23 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p24 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p25 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p26 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p27 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p28 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p29 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p30 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p31 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p32 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p33 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p34 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p35 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p36 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p37 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p38 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p39 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p40 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p41 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p42 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p43 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p44 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p45 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p46 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p47 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p48 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p49 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p50 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p51 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p52 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p53 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p54 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p55 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p56 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p57 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p58 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p59 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p60 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p61 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p62 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p63 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p64 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p65 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p66 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p67 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p68 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p69 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p70 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p71 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p72 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p73 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p74 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p75 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p76 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p77 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p78 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p79 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p80 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p81 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p82 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p83 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p84 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p85 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p86 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p87 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p88 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p89 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p90 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p91 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p92 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p93 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p94 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p95 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p96 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p97 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p98 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p99 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5p100 SUMP OUTP cap_cmim w=2.58u l=2.58u
xc5n1 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n2 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n3 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n4 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n5 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n6 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n7 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n8 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n9 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n10 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n11 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n12 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n13 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n14 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n15 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n16 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n17 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n18 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n19 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n20 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n21 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n22 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n23 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n24 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n25 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n26 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n27 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n28 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n29 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n30 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n31 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n32 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n33 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n34 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n35 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n36 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n37 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n38 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n39 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n40 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n41 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n42 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n43 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n44 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n45 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n46 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n47 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n48 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n49 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n50 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n51 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n52 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n53 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n54 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n55 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n56 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n57 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n58 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n59 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n60 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n61 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n62 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n63 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n64 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n65 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n66 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n67 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n68 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n69 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n70 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n71 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n72 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n73 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n74 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n75 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n76 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n77 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n78 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n79 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n80 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n81 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n82 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n83 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n84 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n85 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n86 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n87 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n88 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n89 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n90 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n91 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n92 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n93 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n94 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n95 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n96 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n97 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n98 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n99 SUMN OUTN cap_cmim w=2.58u l=2.58u
xc5n100 SUMN OUTN cap_cmim w=2.58u l=2.58u
xpc5p OUTP VSS cparasitic c=50f
xpc5n OUTN VSS cparasitic c=50f

* wires
xwtp TOPP VSS cparasitic c=10f
xwtn TOPN VSS cparasitic c=10f
xwsp SUMP VSS cparasitic c=20f
xwsn SUMN VSS cparasitic c=20f
xwop OUTP VSS cparasitic c=30f
xwon OUTN VSS cparasitic c=30f

.endif
.ends integrator
