ota_gain: ota_fd dc gain in the int1 integrating phase

* supplies, and bias from bias_gen as in the channel, spare sinks on VDDA
vsup VDDA 0 {vdd}
xbias VDDA 0 IB VDDA VDDA VDDA VDDA VDDA VDDA VDDA VOCM bias_gen
vrefsrc VREFS 0 1.0
rref VREFS VREF 1
cref VREF 0 100n

* phases held in PH2, reset off
vph1 PH1 0 0
vph1b PH1B 0 {vdd}
vph2 PH2 0 {vdd}
vph2b PH2B 0 0
vrst RST 0 0
vrstb RSTB 0 {vdd}

xota VDDA 0 IB INP INN OUTP OUTN VOCM PH1 PH1B PH2 PH2B ota_fd

* int1 network, positive side: c1 dumps into INN, c2 from OUTP
xs1p SAMPP B1P PH1 PH1B VDDA 0 switch_tg
xs2p B1P DACP PH2 PH2B VDDA 0 switch_tg
xs3p T1P VOCM PH1 PH1B VDDA 0 switch_tg
xs4p T1P INN PH2 PH2B VDDA 0 switch_tg
xr1p INN RMP RST RSTB VDDA 0 switch_tg
xr2p RMP OUTP PH1 PH1B VDDA 0 switch_tg
xpb1p B1P 0 cparasitic c=25f
xc1p1 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p2 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p3 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p4 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p5 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p6 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p7 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p8 T1P B1P cap_cmim w=6.06u l=6.06u
xc1p9 T1P B1P cap_cmim w=6.06u l=6.06u
xc2p1 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p2 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p3 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p4 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p5 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p6 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p7 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p8 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p9 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p10 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p11 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p12 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p13 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p14 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p15 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p16 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p17 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p18 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p19 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p20 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p21 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p22 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p23 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p24 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p25 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p26 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p27 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p28 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p29 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p30 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p31 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p32 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p33 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p34 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p35 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p36 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p37 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p38 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p39 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p40 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p41 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p42 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p43 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p44 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p45 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p46 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p47 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p48 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p49 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p50 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p51 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p52 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p53 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p54 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p55 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p56 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p57 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p58 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p59 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p60 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p61 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p62 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p63 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p64 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p65 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p66 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p67 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p68 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p69 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p70 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p71 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p72 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p73 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p74 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p75 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p76 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p77 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p78 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p79 INN OUTP cap_cmim w=6.06u l=6.06u
xc2p80 INN OUTP cap_cmim w=6.06u l=6.06u
xpb2p OUTP 0 cparasitic c=220f

* int1 network, negative side
xs1n SAMPN B1N PH1 PH1B VDDA 0 switch_tg
xs2n B1N DACN PH2 PH2B VDDA 0 switch_tg
xs3n T1N VOCM PH1 PH1B VDDA 0 switch_tg
xs4n T1N INP PH2 PH2B VDDA 0 switch_tg
xr1n INP RMN RST RSTB VDDA 0 switch_tg
xr2n RMN OUTN PH1 PH1B VDDA 0 switch_tg
xpb1n B1N 0 cparasitic c=25f
xc1n1 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n2 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n3 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n4 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n5 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n6 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n7 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n8 T1N B1N cap_cmim w=6.06u l=6.06u
xc1n9 T1N B1N cap_cmim w=6.06u l=6.06u
xc2n1 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n2 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n3 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n4 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n5 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n6 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n7 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n8 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n9 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n10 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n11 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n12 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n13 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n14 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n15 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n16 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n17 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n18 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n19 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n20 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n21 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n22 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n23 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n24 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n25 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n26 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n27 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n28 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n29 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n30 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n31 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n32 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n33 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n34 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n35 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n36 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n37 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n38 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n39 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n40 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n41 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n42 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n43 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n44 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n45 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n46 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n47 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n48 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n49 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n50 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n51 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n52 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n53 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n54 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n55 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n56 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n57 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n58 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n59 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n60 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n61 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n62 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n63 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n64 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n65 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n66 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n67 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n68 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n69 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n70 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n71 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n72 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n73 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n74 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n75 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n76 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n77 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n78 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n79 INP OUTN cap_cmim w=6.06u l=6.06u
xc2n80 INP OUTN cap_cmim w=6.06u l=6.06u
xpb2n OUTN 0 cparasitic c=220f

* summing node wires
xwsp INP 0 cparasitic c=20f
xwsn INN 0 cparasitic c=20f

* int2 sampling switch and c3 as the next stage, open in PH2
xs3lp OUTP L3P PH1 PH1B VDDA 0 switch_tg
xs3ln OUTN L3N PH1 PH1B VDDA 0 switch_tg
xl3p L3P 0 cparasitic c=470f
xl3n L3N 0 cparasitic c=470f

* sources: input plates see the dac levels, differential ac on them
vsampp SAMPP 0 1.0
vsampn SAMPN 0 1.0
vdacp DACP 0 dc 1.0 ac 0.5
vdacn DACN 0 dc 0 ac 0.5 180

* the ideal closures below also admit solutions with nodes under ground, so every operating
* point starts from a guess near the working one
.param swing=0
.nodeset v(VOCM)={vdd / 2} v(OUTP)={vdd / 2 + swing} v(OUTN)={vdd / 2 - swing}
+ v(INP)={vdd / 2 - 0.5} v(INN)={vdd / 2 - 0.5} v(xota.tail)={vdd / 2 + 0.4}
+ v(xota.folda)=0.4 v(xota.foldb)=0.4 v(xota.vcmc)=1.0
+ v(xbias.ngate)=1.0 v(xbias.pgate)={vdd - 1.5} v(IB)={vdd - 1.1}

* dc closure of the integrator through 1e12 H. the 0.5 V shift puts the summing node
* 0.5 V below the outputs as in operation, and unequal shifts set the output swing
vfbp OUTP FBP {0.5 + swing}
lfbp FBP INN 1e12
vfbn OUTN FBN {0.5 - swing}
lfbn FBN INP 1e12

* the cmfb node has no dc path of its own. the sense caps settle where
* vcmc = out cm - (VOCM - VBN), so a behavioural source holds that relation at dc
* through 1e12 H without loading the outputs, and leaves the cmfb loop free at ac
bcmfb CMH 0 v = (v(OUTP) + v(OUTN)) / 2 - v(VOCM) + v(xota.vbn)
lcmfb CMH xota.vcmc 1e12

.control
setplot const
let worst = 1000
let runs = 0

* gain across the loop's output range of 0.6 V per side either way
foreach swing 0 -0.3 -0.6 0.3 0.6
  alterparam swing = $swing
  reset
  let balance = 1
  op
  let balance = (v(outp) + v(outn)) / 2 - v(xota.vcmc) - v(vocm) + v(xota.vbn)
  let outdiff = v(outp) - v(outn)
  let incm = (v(inp) + v(inn)) / 2
  echo "swing $swing: out diff $&outdiff, in cm $&incm, out cm $&v(outp) $&v(outn), vocm $&v(vocm)"
  if abs(balance) > 2e-3
    echo "error: no operating point at swing $swing"
    quit 1
  end
  if abs(outdiff - 2 * $swing) > 1e-2
    echo "error: output swing missed at swing $swing"
    quit 1
  end
  destroy all
  ac dec 10 0.1 1e9
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let gdc = -1000
  meas ac gdc find gain at=1
  if gdc lt -900
    echo "error: gain measure failed at swing $swing"
    quit 1
  end
  echo "gain at swing $swing: $&gdc dB"
  let const.worst = min(const.worst, gdc)
  let const.runs = const.runs + 1
end

setplot const
if runs < 5
  echo "error: $&runs of 5 gain points measured"
  quit 1
end
echo "gain_db = $&worst"
.endc
.end
