ota_offset: ota_fd input-referred offset in the int1 integrating phase, fed from bias_gen

* the unused bias outputs see the reference diode of a block, as in the channel
.subckt ibload VDDA IB
xd IB IB VDDA VDDA sg13_hv_pmos w=10u l=2u
xw IB 0 cparasitic c=100f
.ends ibload

* supplies and references
vsup VDDA 0 {vdd}
vrefsrc VREFS 0 1.0
rref VREFS VREF 1
cref VREF 0 100n

* bias as in the channel, ib5 and vocm to int1
xbias VDDA 0 ib1 ib2 ib3 ib4 IB ib6 ib7 ib8 VOCM bias_gen
xwib IB 0 cparasitic c=100f
xl1 VDDA ib1 ibload
xl2 VDDA ib2 ibload
xl3 VDDA ib3 ibload
xl4 VDDA ib4 ibload
xl6 VDDA ib6 ibload
xl7 VDDA ib7 ibload
xl8 VDDA ib8 ibload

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

* sources: input plates at the shorted-input level, dac at its PH2 levels
vsampp SAMPP 0 1.0
vsampn SAMPN 0 1.0
vdacp DACP 0 1.0
vdacn DACN 0 0

* the ideal closures below also admit solutions that silicon does not have, and an operating point
* started from nothing failed at slow. so the first one starts from fixed guesses, every trim step
* from the solution of the step before it, and a solution whose closures carry more than 1 nA is refused
.param g_vocm={vdd / 2} g_outp={vdd / 2} g_outn={vdd / 2} g_inp={vdd / 2 - 0.5}
+ g_inn={vdd / 2 - 0.5} g_topp={vdd / 2 - 0.5} g_topn={vdd / 2 - 0.5} g_tail={vdd / 2 + 0.4}
+ g_folda=0.5 g_foldb=0.5 g_vcmc=1.0 g_ngate=1.0 g_pgate={vdd - 1.5} g_ib={vdd - 1.1}
.nodeset v(VOCM)={g_vocm} v(OUTP)={g_outp} v(OUTN)={g_outn} v(INP)={g_inp} v(INN)={g_inn}
+ v(xnet.topp)={g_topp} v(xnet.topn)={g_topn} v(xota.tail)={g_tail} v(xota.folda)={g_folda}
+ v(xota.foldb)={g_foldb} v(xota.vcmc)={g_vcmc} v(xbias.ngate)={g_ngate} v(xbias.pgate)={g_pgate}
+ v(IB)={g_ib}

* some nodes behind off switches have almost no conductance, most of all at -20 C, so the same operating
* point moved by tens of uV from one solve to the next, or failed. 1e15 ohm from every node to ground,
* 1000 times below gmin, steadies it
.option rshunt=1e15

* dc closure of the integrator through 1e12 H, equal 0.5 V shifts for a balanced output.
* the summing nodes then settle at the input offset, less 1/(A + 1) of it
vfbp OUTP FBP 0.5
lfbp FBP INN 1e12
vfbn OUTN FBN 0.5
lfbn FBN INP 1e12

* the cmfb node has no dc path of its own, so it is held at its settled relation as in ota_gain
rcmp OUTP CMM 1e10
rcmn OUTN CMM 1e10
vcmfb CMM CMH 0.5
lcmfb CMH xota.vcmc 1e12

.control
setplot const
let cmshift = 0.5
let balance = 1
let found = 0
let closure = 1
let drop = 1
let outdiff = 0
let offset = 0
let s_vocm = 0
let s_outp = 0
let s_outn = 0
let s_inp = 0
let s_inn = 0
let s_topp = 0
let s_topn = 0
let s_tail = 0
let s_folda = 0
let s_foldb = 0
let s_vcmc = 0
let s_ngate = 0
let s_pgate = 0
let s_ib = 0

* step 0 sets the cmfb shift from its own solution, and steps 1 to 4 trim out the leakage into the
* cmfb node, which drops across the dividers
foreach step 0 1 2 3 4
  setplot const
  reset
  alter vcmfb dc = const.cmshift
  let const.found = 0
  op
  let const.found = length(v(vocm))
  if const.found < 1
    echo "error: no operating point at trim step $step"
    quit 1
  end
  if (v(vocm) < 1.0) or (v(vocm) > 1.8)
    echo "error: bias_gen did not start at trim step $step, vocm $&v(vocm)"
    quit 1
  end
  let const.closure = max(abs(@lfbp[i]), max(abs(@lfbn[i]), abs(@lcmfb[i])))
  if const.closure > 1e-9
    echo "error: false operating point at trim step $step, a closure carries $&const.closure A"
    quit 1
  end

  * ngspice's transient fallback can end with voltage across the 1e12 H closures and almost no
  * current in them, so a closure must also hold under 1 uV, which goes straight into the offset
  let const.drop = max(abs(v(fbp) - v(inn)), max(abs(v(fbn) - v(inp)), abs(v(cmh) - v(xota.vcmc))))
  if const.drop > 1e-6
    echo "error: false operating point at trim step $step, a closure holds $&const.drop V"
    quit 1
  end

  let const.balance = (v(outp) + v(outn)) / 2 - v(xota.vcmc) - v(vocm) + v(xota.vbn)
  if $step eq 0
    let const.cmshift = v(vocm) - v(xota.vbn)
  else
    let const.cmshift = const.cmshift - const.balance
  end
  let const.outdiff = v(outp) - v(outn)
  let const.offset = (v(inp) - v(inn)) * 1000
  echo "step $step: out diff $&const.outdiff, out cm $&v(outp), in cm $&v(inp), vocm $&v(vocm), cmfb balance $&const.balance, closure current $&const.closure A, closure drop $&const.drop V"

  * the next step starts from this solution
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
  destroy all
end

setplot const
if abs(balance) > 2e-3
  echo "error: cmfb balance missed"
  quit 1
end
echo "offset_mv = $&offset"
.endc
.end
