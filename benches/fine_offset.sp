fine buffer residual offset with the choppers running

* supplies and references, bias and VOCM from bias_gen as in the channel
vdd VDDA 0 {vdd}
xbias VDDA 0 IB VDDA VDDA VDDA VDDA VDDA VDDA VDDA vocms bias_gen
.include $ROOT/benches/fine_offset.inc
.end
