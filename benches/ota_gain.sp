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

* the ideal closures below also admit solutions that silicon does not have: at ss_bcs an operating
* point at -0.6 V per side drove 120 uA through lfbn into INP at -0.82 V, and an off PH1 switch then
* pulled VOCM to -0.62 V. so the first operating point (swing 0) starts from fixed guesses, every
* other one from the solution of the point before it, in steps of 0.1 V of swing out to -0.6 V and
* again from swing 0 out to +0.6 V, and a solution whose closures carry more than 1 nA is refused
.param swing=0
.param g_vocm={vdd / 2} g_outp={vdd / 2} g_outn={vdd / 2} g_inp={vdd / 2 - 0.5}
+ g_inn={vdd / 2 - 0.5} g_topp={vdd / 2 - 0.5} g_topn={vdd / 2 - 0.5} g_tail={vdd / 2 + 0.4}
+ g_folda=0.5 g_foldb=0.5 g_vcmc=1.0 g_ngate=1.0 g_pgate={vdd - 1.5} g_ib={vdd - 1.1}
.nodeset v(VOCM)={g_vocm} v(OUTP)={g_outp} v(OUTN)={g_outn} v(INP)={g_inp} v(INN)={g_inn}
+ v(xnet.topp)={g_topp} v(xnet.topn)={g_topn} v(xota.tail)={g_tail} v(xota.folda)={g_folda}
+ v(xota.foldb)={g_foldb} v(xota.vcmc)={g_vcmc} v(xbias.ngate)={g_ngate} v(xbias.pgate)={g_pgate}
+ v(IB)={g_ib}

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
let s_vocm = 0
let z_vocm = 0
let s_outp = 0
let z_outp = 0
let s_outn = 0
let z_outn = 0
let s_inp = 0
let z_inp = 0
let s_inn = 0
let z_inn = 0
let s_topp = 0
let z_topp = 0
let s_topn = 0
let z_topn = 0
let s_tail = 0
let z_tail = 0
let s_folda = 0
let z_folda = 0
let s_foldb = 0
let z_foldb = 0
let s_vcmc = 0
let z_vcmc = 0
let s_ngate = 0
let z_ngate = 0
let s_pgate = 0
let z_pgate = 0
let s_ib = 0
let z_ib = 0

* gain across the loop's output range of 0.6 V per side either way, measured at 0, 0.3 and
* 0.6 V per side; the points between are steps of the continuation
foreach swing 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 0.1 0.2 0.3 0.4 0.5 0.6
  setplot const
  if $swing eq 0.1
    * the positive branch starts again from the solution at swing 0
    alterparam g_vocm = $&const.z_vocm
    alterparam g_outp = $&const.z_outp
    alterparam g_outn = $&const.z_outn
    alterparam g_inp = $&const.z_inp
    alterparam g_inn = $&const.z_inn
    alterparam g_topp = $&const.z_topp
    alterparam g_topn = $&const.z_topn
    alterparam g_tail = $&const.z_tail
    alterparam g_folda = $&const.z_folda
    alterparam g_foldb = $&const.z_foldb
    alterparam g_vcmc = $&const.z_vcmc
    alterparam g_ngate = $&const.z_ngate
    alterparam g_pgate = $&const.z_pgate
    alterparam g_ib = $&const.z_ib
  end
  alterparam swing = $swing
  reset
  let balance = 1
  op
  let balance = (v(outp) + v(outn)) / 2 - v(xota.vcmc) - v(vocm) + v(xota.vbn)
  let outdiff = v(outp) - v(outn)
  let incm = (v(inp) + v(inn)) / 2
  let closure = max(abs(@lfbp[i]), max(abs(@lfbn[i]), abs(@lcmfb[i])))
  echo "swing $swing: out diff $&outdiff, in cm $&incm, out cm $&v(outp) $&v(outn), vocm $&v(vocm), closure current $&closure A"
  if abs(balance) > 2e-3
    echo "error: no operating point at swing $swing"
    quit 1
  end
  if closure > 1e-9
    echo "error: false operating point at swing $swing, a closure carries $&closure A"
    quit 1
  end
  if abs(outdiff - 2 * $swing) > 1e-2
    echo "error: output swing missed at swing $swing"
    quit 1
  end
  let const.s_vocm = v(vocm)
  let const.s_outp = v(outp)
  let const.s_outn = v(outn)
  let const.s_inp = v(inp)
  let const.s_inn = v(inn)
  let const.s_topp = v(xnet.topp)
  let const.s_topn = v(xnet.topn)
  let const.s_tail = v(xota.tail)
  let const.s_folda = v(xota.folda)
  let const.s_foldb = v(xota.foldb)
  let const.s_vcmc = v(xota.vcmc)
  let const.s_ngate = v(xbias.ngate)
  let const.s_pgate = v(xbias.pgate)
  let const.s_ib = v(ib)
  setplot const
  if $swing eq 0
    let const.z_vocm = const.s_vocm
    let const.z_outp = const.s_outp
    let const.z_outn = const.s_outn
    let const.z_inp = const.s_inp
    let const.z_inn = const.s_inn
    let const.z_topp = const.s_topp
    let const.z_topn = const.s_topn
    let const.z_tail = const.s_tail
    let const.z_folda = const.s_folda
    let const.z_foldb = const.s_foldb
    let const.z_vcmc = const.s_vcmc
    let const.z_ngate = const.s_ngate
    let const.z_pgate = const.s_pgate
    let const.z_ib = const.s_ib
  end
  * the next point starts from this solution
  alterparam g_vocm = $&const.s_vocm
  alterparam g_outp = $&const.s_outp
  alterparam g_outn = $&const.s_outn
  alterparam g_inp = $&const.s_inp
  alterparam g_inn = $&const.s_inn
  alterparam g_topp = $&const.s_topp
  alterparam g_topn = $&const.s_topn
  alterparam g_tail = $&const.s_tail
  alterparam g_folda = $&const.s_folda
  alterparam g_foldb = $&const.s_foldb
  alterparam g_vcmc = $&const.s_vcmc
  alterparam g_ngate = $&const.s_ngate
  alterparam g_pgate = $&const.s_pgate
  alterparam g_ib = $&const.s_ib
  let measured = (abs(abs($swing) - 0.3) lt 1e-6) or (abs(abs($swing) - 0.6) lt 1e-6) or (abs($swing) lt 1e-6)
  if measured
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
  destroy all
end

setplot const
if runs < 5
  echo "error: $&runs of 5 gain points measured"
  quit 1
end
echo "gain_db = $&worst"
.endc
.end
