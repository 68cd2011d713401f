comparator input-referred offset by a clocked trim search, fed from bias_gen

* each trial is two latch periods of 8 us, LATCH low in PH1 and high from 4 us:
* a first decision at 4 us at vprior sets the sr latch, the input moves to vtest
* at 6 us while LATCH is high, and the second decision at 12 us is read at 14 us.
* the decisions are read from the vectors, since a meas would print them as figures
.param vprior=-50m
.param vtest=0
.param vcm=1.4

* the unused bias outputs see the reference diode of a block, as in the channel
.subckt ibload VDDA IB
xd IB IB VDDA VDDA sg13_hv_pmos w=10u l=2u
xw IB 0 cparasitic c=100f
.ends ibload

* supplies
vdd VDDA 0 {vdd}

* bias as in the channel, ib7 to the comparator
xbias VDDA 0 ib1 ib2 ib3 ib4 ib5 ib6 IB ib8 vocm bias_gen
xwib IB 0 cparasitic c=100f
xl1 VDDA ib1 ibload
xl2 VDDA ib2 ibload
xl3 VDDA ib3 ibload
xl4 VDDA ib4 ibload
xl5 VDDA ib5 ibload
xl6 VDDA ib6 ibload
xl8 VDDA ib8 ibload

* int2 outputs about the output common mode, each through the OTA's closed-loop
* impedance and its 1 pF of c5 and plates
vinp inps 0 pwl(0 {vcm + vprior/2} 6u {vcm + vprior/2} 6.05u {vcm + vtest/2})
vinn inns 0 pwl(0 {vcm - vprior/2} 6u {vcm - vprior/2} 6.05u {vcm - vtest/2})
rinp inps INP 1k
rinn inns INN 1k
cinp INP 0 1p
cinn INN 0 1p

* latch clock with real edges, as clock_gen drives its wire
vlatch latchs 0 pulse(0 {vdd} 4u 2n 2n 3.998u 8u)
rlatch latchs LATCH 200
xwlatch LATCH 0 cparasitic c=30f

xcmp VDDA 0 IB INP INN LATCH Q QB comparator

* the next stage: level_down and the four dac switch gates
xwq Q 0 cparasitic c=40f
xwqb QB 0 cparasitic c=40f

.control
setplot const
let low = 0
let high = 0
let middle = 0
let up = 0
let down = 0

* search up from a low decision, then down from a high one; the mean of the two trip
* points is the offset and their difference the hysteresis
foreach prior -50m 50m
  let const.low = -30m
  let const.high = 30m
  alterparam vprior = $prior
  repeat 14
    let const.middle = (const.low + const.high) / 2
    alterparam vtest = $&const.middle
    reset
    destroy all
    tran 20n 14u 0 20n
    let window = (time ge 5u) and (time le 6u)
    let supply = v(vdda)[0]
    let first = mean(v(q) * window) / mean(window)
    let second = v(q)[length(time) - 1]
    let priorv = $prior
    let settled = (first lt 0.1 * supply) or (first gt 0.9 * supply)
    let expected = (first gt supply / 2) eq (priorv gt 0)
    if (settled eq 0) or (expected eq 0)
      echo "error: first decision $&first V at prior $prior"
      quit 1
    end
    if second gt supply / 2
      let const.high = const.middle
    else
      let const.low = const.middle
    end
  end
  if $prior lt 0
    let const.up = (const.low + const.high) / 2
  else
    let const.down = (const.low + const.high) / 2
  end
end

setplot const
echo "trip points $&up V up, $&down V down"
if (abs(up) gt 29m) or (abs(down) gt 29m)
  echo "error: a trip point at the end of the search range"
  quit 1
end
let offset = (up + down) / 2 * 1000
let hysteresis = (up - down) * 1000
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
