modulator_dc: modulator at dc inputs, fraction of ones against (1 + u)/2

* supplies, bias and references
vsup VDDA 0 {vdd}
xbias VDDA 0 IB1 IB2 IB3 VDDA VDDA VDDA VDDA VDDA VOCM bias_gen
vrefsrc VREFS 0 1.0
rref VREFS VREF 1
cref VREF 0 100n

* inputs through 5 kohm and 5 pF a leg, differential u about 1.0 V
vinp INPS 0 1.375
vinn INNS 0 0.625
rinp INPS SAMPP 5k
rinn INNS SAMPN 5k
cinp SAMPP 0 5p
cinn SAMPN 0 5p

* phases: PH1 0 to 4 us of each 8 us cycle, delayed phases 20 ns late,
* about 20 ns between PH1D falling and PH2 rising and between PH2D falling and PH1 rising
.include $ROOT/benches/pulses/modulator_dc.inc
rph1 PH1S PH1 50
rph1b PH1BS PH1B 50
rph1d PH1DS PH1D 50
rph1db PH1DBS PH1DB 50
rph2 PH2S PH2 50
rph2b PH2BS PH2B 50
rph2d PH2DS PH2D 50
rph2db PH2DBS PH2DB 50

* LATCH is the inverse of CLK: the comparator decides on its rising edge at CLK falling
rlatch LATCHS LATCH 50

* reset through PH1 of cycle 0 only
vrst RSTS 0 pwl(0 {vdd} 7.9u {vdd} 7.905u 0)
vrstb RSTBS 0 pwl(0 0 7.9u 0 7.905u {vdd})
rrst RSTS RST 50
rrstb RSTBS RSTB 50

.include $ROOT/analog/integrator.spice
.include $ROOT/analog/modulator.spice
xmod VDDA 0 IB1 IB2 IB3 VOCM VREF SAMPP SAMPN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ LATCH RST RSTB Q QB modulator

* the cmfb control nodes only see capacitors, so they start at the settled value of the
* ota_gain run at tt; the comparator starts from a defined state instead of a metastable one
.ic v(xmod.xint1.xota.vcmc)=0.883 v(xmod.xint2.xota.vcmc)=0.883 v(q)=0 v(qb)={vdd}

.control
save q xmod.v1p xmod.v1n xmod.v2p xmod.v2n
setplot const
let cycles = 64
let ones = 0
let count = 0
let u = 0
let tdecide = 0
let bit = 0
let v1max = 0
let v1min = 0
let v2max = 0
let v2min = 0
let drift = 0

foreach differential 0.75 0
  let const.u = $differential
  let inp = 1 + $differential / 2
  let inn = 1 - $differential / 2
  alter vinp dc = inp
  alter vinn dc = inn
  tran 20n 512u
  let v1 = v(xmod.v1p) - v(xmod.v1n)
  let v2 = v(xmod.v2p) - v(xmod.v2n)

  * peaks after the reset cycle, glitches at the phase edges included
  meas tran v1peakmax max v1 from=8u to=512u
  meas tran v1peakmin min v1 from=8u to=512u
  meas tran v2peakmax max v2 from=8u to=512u
  meas tran v2peakmin min v2 from=8u to=512u

  * Q late in PH2 holds the decision taken at the start of that PH2. the states are
  * read late in PH1, and the drift of v1 over the last 2 us of PH2 shows its settling
  let const.ones = 0
  let const.count = 0
  let const.v1max = -10
  let const.v1min = 10
  let const.v2max = -10
  let const.v2min = 10
  let const.drift = 0
  set bits = ( )
  let k = 0
  while k < const.cycles

    * a failed measure keeps its old value, so each starts from an impossible one
    let v1state = -100
    let v2state = -100
    let v1early = -100
    let v1late = -100
    let qlevel = -100
    let const.tdecide = 8u * k + 3.9u
    meas tran v1state find v1 at=$&const.tdecide
    meas tran v2state find v2 at=$&const.tdecide
    let const.v1max = max(const.v1max, v1state)
    let const.v1min = min(const.v1min, v1state)
    let const.v2max = max(const.v2max, v2state)
    let const.v2min = min(const.v2min, v2state)
    let const.tdecide = 8u * k + 5.9u
    meas tran v1early find v1 at=$&const.tdecide
    let const.tdecide = 8u * k + 7.9u
    meas tran v1late find v1 at=$&const.tdecide
    let const.drift = max(const.drift, abs(v1late - v1early))
    meas tran qlevel find v(q) at=$&const.tdecide
    if (v1state lt -99) or (v2state lt -99) or (v1early lt -99) or (v1late lt -99) or (qlevel lt -99)
      echo "error: a measure failed in cycle $&k"
      quit 1
    end
    let const.ones = const.ones + (qlevel gt 1.65)
    let const.bit = qlevel gt 1.65
    set bits = ( $bits $&const.bit )
    let const.count = const.count + 1
    let k = k + 1
  end
  let fraction = const.ones / const.count
  let expected = (1 + const.u) / 2
  echo "u = $differential: $&const.ones ones in $&const.count decisions"
  echo "bits: $bits"
  echo "ones_fraction_$differential = $&fraction"
  echo "expected_fraction_$differential = $&expected"
  let drift = const.drift * 1e6
  echo "v1_max_$differential = $&const.v1max"
  echo "v1_min_$differential = $&const.v1min"
  echo "v2_max_$differential = $&const.v2max"
  echo "v2_min_$differential = $&const.v2min"
  echo "v1_peak_max_$differential = $&v1peakmax"
  echo "v1_peak_min_$differential = $&v1peakmin"
  echo "v2_peak_max_$differential = $&v2peakmax"
  echo "v2_peak_min_$differential = $&v2peakmin"
  echo "v1_ph2_drift_uv_$differential = $&drift"
  if const.count < const.cycles
    echo "error: only $&const.count decisions read"
    quit 1
  end
end
.endc
.end
