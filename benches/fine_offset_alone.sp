fine buffer residual offset with the choppers running, the drawn block alone

* supplies and references, ideal bias and VOCM, because every other block here must be drawn
vdd VDDA 0 {vdd}
vocms vocms 0 {vdd / 2}
ibias IB 0 10u
.include $ROOT/benches/fine_offset.inc
.end
