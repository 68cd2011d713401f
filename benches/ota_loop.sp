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

* int1's network from the channel's netlist: c1 dumps into SN, c2 from OUTP, the delayed phases
* held with PH1 and PH2
.include $ROOT/analog/integrator.spice
xnet VDDA 0 VOCM SAMPP SAMPN DACP DACN SN SP OUTP OUTN PH1 PH1B PH1 PH1B
+ PH2 PH2B PH2 PH2B RST RSTB int1_net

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
