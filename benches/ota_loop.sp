ota_loop: ota_fd differential and common-mode loop margins in the int1 integrating phase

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

* int1 network, positive side: c1 dumps into SN, c2 from OUTP
xs1p SAMPP B1P PH1 PH1B VDDA 0 switch_tg
xs2p B1P DACP PH2 PH2B VDDA 0 switch_tg
xs3p T1P VOCM PH1 PH1B VDDA 0 switch_tg
xs4p T1P SN PH2 PH2B VDDA 0 switch_tg
xr1p SN RMP RST RSTB VDDA 0 switch_tg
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
xc2p1 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p2 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p3 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p4 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p5 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p6 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p7 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p8 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p9 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p10 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p11 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p12 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p13 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p14 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p15 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p16 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p17 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p18 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p19 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p20 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p21 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p22 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p23 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p24 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p25 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p26 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p27 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p28 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p29 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p30 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p31 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p32 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p33 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p34 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p35 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p36 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p37 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p38 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p39 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p40 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p41 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p42 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p43 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p44 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p45 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p46 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p47 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p48 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p49 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p50 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p51 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p52 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p53 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p54 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p55 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p56 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p57 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p58 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p59 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p60 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p61 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p62 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p63 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p64 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p65 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p66 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p67 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p68 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p69 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p70 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p71 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p72 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p73 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p74 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p75 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p76 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p77 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p78 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p79 SN OUTP cap_cmim w=6.06u l=6.06u
xc2p80 SN OUTP cap_cmim w=6.06u l=6.06u
xpb2p OUTP 0 cparasitic c=220f

* int1 network, negative side
xs1n SAMPN B1N PH1 PH1B VDDA 0 switch_tg
xs2n B1N DACN PH2 PH2B VDDA 0 switch_tg
xs3n T1N VOCM PH1 PH1B VDDA 0 switch_tg
xs4n T1N SP PH2 PH2B VDDA 0 switch_tg
xr1n SP RMN RST RSTB VDDA 0 switch_tg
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
xc2n1 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n2 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n3 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n4 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n5 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n6 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n7 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n8 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n9 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n10 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n11 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n12 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n13 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n14 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n15 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n16 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n17 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n18 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n19 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n20 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n21 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n22 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n23 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n24 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n25 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n26 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n27 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n28 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n29 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n30 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n31 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n32 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n33 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n34 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n35 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n36 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n37 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n38 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n39 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n40 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n41 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n42 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n43 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n44 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n45 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n46 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n47 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n48 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n49 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n50 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n51 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n52 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n53 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n54 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n55 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n56 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n57 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n58 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n59 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n60 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n61 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n62 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n63 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n64 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n65 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n66 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n67 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n68 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n69 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n70 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n71 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n72 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n73 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n74 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n75 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n76 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n77 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n78 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n79 SP OUTN cap_cmim w=6.06u l=6.06u
xc2n80 SP OUTN cap_cmim w=6.06u l=6.06u
xpb2n OUTN 0 cparasitic c=220f

* summing node wires
xwsp SP 0 cparasitic c=20f
xwsn SN 0 cparasitic c=20f

* int2 sampling switch and c3 as the next stage, open in PH2
xs3lp OUTP L3P PH1 PH1B VDDA 0 switch_tg
xs3ln OUTN L3N PH1 PH1B VDDA 0 switch_tg
xl3p L3P 0 cparasitic c=470f
xl3n L3N 0 cparasitic c=470f

* sources: input plates see the dac levels
vsampp SAMPP 0 1.0
vsampn SAMPN 0 1.0
vdacp DACP 0 1.0
vdacn DACN 0 0

* the ideal closures below also admit solutions with nodes under ground, so the operating
* point starts from a guess near the working one
.nodeset v(VOCM)={vdd / 2} v(OUTP)={vdd / 2} v(OUTN)={vdd / 2}
+ v(SP)={vdd / 2 - 0.5} v(SN)={vdd / 2 - 0.5} v(xota.tail)={vdd / 2 + 0.4}
+ v(xota.folda)=0.4 v(xota.foldb)=0.4 v(xota.vcmc)=1.0
+ v(xbias.ngate)=1.0 v(xbias.pgate)={vdd - 1.5} v(IB)={vdd - 1.1}

* dc closure of the integrator through 1e12 H. the 0.5 V shift puts the summing node
* 0.5 V below the outputs as in operation, and unequal shifts set the output swing
vfbp OUTP FBP 0.5
lfbp FBP SN 1e12
vfbn OUTN FBN 0.5
lfbn FBN SP 1e12

* the cmfb node has no dc path of its own. the sense caps settle where
* vcmc = out cm - (VOCM - VBN), so a behavioural source holds that relation at dc
* through 1e12 H without loading the outputs, and leaves the cmfb loop free at ac
bcmfb CMH 0 v = (v(OUTP) + v(OUTN)) / 2 - v(VOCM) + v(xota.vbn)
lcmfb CMH xota.vcmc 1e12


* differential loop broken at the gates by series sources (zero at dc) and shunt currents into
* the gate side, combined by the double-injection formula
vinjn INN SN dc 0 ac 0.5
vinjp INP SP dc 0 ac 0.5 180
iinjdn 0 INN dc 0 ac 0
iinjdp 0 INP dc 0 ac 0

* common-mode loop probes: current into the cmfb node, or into both outputs
* with the cmfb node held by cnull, which is raised to 1 F for that run
iinjc 0 xota.vcmc dc 0 ac 0
iinjp 0 OUTP dc 0 ac 0
iinjn 0 OUTN dc 0 ac 0
cnull xota.vcmc 0 1e-18

.control
setplot const
let pm = 0
let tv = 0
let cmpm = 0
let ycaps = 0
let ygate = 0
let zclosed = 0

* operating point as in the integrating phase
let balance = 1
op
let balance = (v(outp) + v(outn)) / 2 - v(xota.vcmc) - v(vocm) + v(xota.vbn)
echo "out cm $&v(outp), in cm $&v(inp), cmfb balance $&balance"
if abs(balance) > 2e-3
  echo "error: cmfb balance missed"
  quit 1
end

* differential loop gain and its margin
destroy all
ac dec 50 1k 10g
let const.tv = -(v(sp) - v(sn)) / (v(inp) - v(inn))
alter vinjn acmag = 0
alter vinjp acmag = 0
alter iinjdn acmag = 0.5
alter iinjdp acmag = 0.5
alter iinjdp acphase = 180
destroy all
ac dec 50 1k 10g
let toward = i(vinjn) - i(vinjp)
let ti = toward / (1 - toward)
let loopgain = (const.tv * ti - 1) / (const.tv + ti + 2)
let magnitude = db(loopgain)
let phase = 180 / pi * cph(loopgain)
let fcross = -1
let phcross = -1000
meas ac fcross when magnitude=0 fall=1
meas ac phcross find phase when magnitude=0 fall=1
meas ac dcgain find magnitude at=1k
if (fcross lt 0) or (phcross lt -900)
  echo "error: no crossover of the differential loop gain"
  quit 1
end
let const.pm = 180 + phcross
echo "loop gain $&dcgain dB at 1 kHz, crossover $&fcross Hz"

* the common-mode loop has no wire outside the cell to break, so it comes from
* Blackman's relation at the cmfb node, T = Z(gm = 0) / Z - 1. the first run drives
* current into the cmfb node with the loop closed, the second drives the outputs with
* the cmfb node held. Z(gm = 0) is rebuilt from the gate, sense cap and output
* admittances, and the sense cap currents are read across the 55 mohm series
* resistor inside each cap_cmim
alter iinjdn acmag = 0
alter iinjdp acmag = 0
alter iinjc acmag = 1
destroy all
ac dec 50 1k 10g
let vc = v(xota.vcmc)
let vo = (v(outp) + v(outn)) / 2
let icaps = (v(xota.vcmc) - v(xota.xccp.1) + v(xota.vcmc) - v(xota.xccn.1) + v(xota.cstp) - v(xota.xcsp.1) + v(xota.cstn) - v(xota.xcsn.1)) / 55m
let ycaps = icaps / (vc - vo)
let ygate = (1 - icaps) / vc
let zclosed = vc
let const.ycaps = ycaps
let const.ygate = ygate
let const.zclosed = zclosed

alter iinjc acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter cnull 1
ac dec 50 1k 10g
let vo = (v(outp) + v(outn)) / 2
let yout = 1 / vo - const.ycaps
let zopen = 1 / (const.ygate + const.ycaps * yout / (const.ycaps + yout))
let cmloop = zopen / const.zclosed - 1
let cmmagnitude = db(cmloop)
let cmphase = 180 / pi * cph(cmloop)
let cmfcross = -1
let cmphcross = -1000
meas ac cmfcross when cmmagnitude=0 fall=1
meas ac cmphcross find cmphase when cmmagnitude=0 fall=1
meas ac cmdcgain find cmmagnitude at=1k
if (cmfcross lt 0) or (cmphcross lt -900)
  echo "error: no crossover of the common-mode loop gain"
  quit 1
end
let const.cmpm = 180 + cmphcross
echo "cm loop gain $&cmdcgain dB at 1 kHz, crossover $&cmfcross Hz"

setplot const
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
.endc
.end
