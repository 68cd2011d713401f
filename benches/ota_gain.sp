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

* int1's network from the channel's netlist: c1 dumps into INN, c2 from OUTP, the delayed phases
* held with PH1 and PH2
.include $ROOT/analog/integrator.spice
xnet VDDA 0 VOCM SAMPP SAMPN DACP DACN INN INP OUTP OUTN PH1 PH1B PH1 PH1B
+ PH2 PH2B PH2 PH2B RST RSTB int1_net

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
