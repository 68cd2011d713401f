modes128: one OSR-128 frame of +0.75 V in test mode tm
* tm = 1 shorted (reads 0 V), 2 coarse buffer only, 3 fine buffer only (both read the input)
.param tm=1
.param vin=0.75 osr=0 tm1='floor(tm / 2)' tm0='tm - 2 * floor(tm / 2)'
* ngspice drops trtol to 1 under XSPICE, which doubles the time points of a cycle; xtrtol 3 cuts
* the cost by a quarter, while xtrtol 7 or reltol 2e-4 stalled at the one-shot edges
.option method=gear reltol=1e-4 xtrtol=3

.include $ROOT/analog/input_leg.spice
.include $ROOT/analog/integrator.spice
.include $ROOT/analog/modulator.spice
.include $ROOT/analog/bitsill.spice
.include $ROOT/benches/controller.spice
.include $ROOT/benches/chip.spice

* mode and logic level as nodes, for the control block
vtmsense tm_sense 0 {tm}
vdddsense vddd_sense 0 {vddd}

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(drdy) v(dtm1) v(dtm0) v(tm_sense) v(vddd_sense)
tran 100n 1312u

* word of frame 0, read while drdy is high
meas tran mode find v(tm_sense) at=1u
meas tran logic find v(vddd_sense) at=1u
meas tran ready find v(drdy) at=1310u
meas tran tag1 find v(dtm1) at=1310u
meas tran tag0 find v(dtm0) at=1310u
let code = 0
let weight = 1
let unknown = 0
foreach bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  meas tran level find v($bit) at=1310u
  if level gt 0.8 * logic
    let code = code + weight
  else
    if level gt 0.2 * logic
      let unknown = unknown + 1
    end
  end
  let weight = weight * 2
end
if code gt 32767
  let code = code - 65536
end
let volts = code / 32768
let expected = 0.75
if mode lt 1.5
  let expected = 0
end
let tagged = 2 * (tag1 gt 0.5 * logic) + (tag0 gt 0.5 * logic)
echo "code = $&code"
echo "tagged_mode = $&tagged"
if ready gt 0.8 * logic
  if abs(tagged - mode) gt 0.5
    echo "modes128: the word is tagged with mode $&tagged"
  else
  if unknown lt 0.5
    let mode_error_mv = abs(volts - expected) * 1000
    echo "mode_error_mv = $&mode_error_mv"
  else
    echo "modes128: $&unknown word bits between the rails"
  end
  end
else
  echo "modes128: drdy low when the word is read"
end
.endc
.end
