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
let cmshift = 0
let balance = 1

op
if (v(vocm) < 1.0) or (v(vocm) > 1.8)
  echo "error: bias_gen did not start, vocm $&v(vocm)"
  quit 1
end
let const.cmshift = v(vocm) - v(xota.vbn)

* leakage into the cmfb node drops across the dividers, so trim the shift
repeat 4
  alter vcmfb dc = const.cmshift
  destroy all
  op
  let const.balance = (v(outp) + v(outn)) / 2 - v(xota.vcmc) - v(vocm) + v(xota.vbn)
  let const.cmshift = const.cmshift - const.balance
end
let outdiff = v(outp) - v(outn)
let offset = (v(inp) - v(inn)) * 1000
echo "out diff $&outdiff, out cm $&v(outp), in cm $&v(inp), vocm $&v(vocm), cmfb balance $&const.balance"
if abs(const.balance) > 2e-3
  echo "error: cmfb balance missed"
  quit 1
end
echo "offset_mv = $&offset"
.endc
.end
