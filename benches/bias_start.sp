bias_gen start-up from supply ramps
* each output loaded as a block loads it: a pmos diode at the IB pin
.subckt ibload VDDA IB
xd IB IB VDDA VDDA sg13_hv_pmos w=4u l=2u
xw IB 0 cparasitic c=100f
.ends ibload

.param tramp=1u
vdd vdda 0 pwl(0 0 {tramp} {vdd} 2m {vdd})
xdut vdda 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vocm bias_gen
vsense vdda vdda1 0
xl1 vdda1 ib1 ibload
xl2 vdda ib2 ibload
xl3 vdda ib3 ibload
xl4 vdda ib4 ibload
xl5 vdda ib5 ibload
xl6 vdda ib6 ibload
xl7 vdda ib7 ibload
xl8 vdda ib8 ibload

.control
let worst = 0
foreach ramp 1u 1m
  alterparam tramp = $ramp
  reset
  tran 50n 1.3m 0 200n
  let iout = i(vsense)
  let tend = $ramp
  let final = iout[length(iout) - 1]
  meas tran ifinal find i(vsense) at=1.29m
  meas tran vocm_final find v(vocm) at=1.29m
  * settled once within 2 % for good
  let dev = abs(iout - final) - 0.02 * abs(final)
  meas tran tlast when dev=0 fall=last
  let start = (tlast - tend) * 1e6
  if start < 0
    let start = 0
  end
  echo "ramp $ramp: ifinal = $&ifinal vocm = $&vocm_final start_us = $&start"
  if start > worst
    let worst = start
  end
end
echo "start_us = $&worst"
.endc
.end
