rocm vocms VOCM 1k
von ons 0 {vdd}
ron ons ON 50
voff offs 0 0
roff offs OFF 50
vin ins 0 1.0
rin ins IN 5k
cin IN 0 5p

* chopper drive at CLK/8, 15.625 kHz
vch chs 0 pulse(0 {vdd} 0 5n 5n 31.995u 64u)
vchb chbs 0 pulse({vdd} 0 0 5n 5n 31.995u 64u)
rch chs CH 50
rchb chbs CHB 50

* buffer in unity gain
xbuf VDDA 0 IB IN OUT OUT CH CHB buffer_fine

* sampling load, switch closed
xsw OUT plate ON OFF VDDA 0 switch_tg
xc1 right plate cap_cmim w=6.06u l=6.06u
xc2 right plate cap_cmim w=6.06u l=6.06u
xc3 right plate cap_cmim w=6.06u l=6.06u
xc4 right plate cap_cmim w=6.06u l=6.06u
xc5 right plate cap_cmim w=6.06u l=6.06u
xc6 right plate cap_cmim w=6.06u l=6.06u
xc7 right plate cap_cmim w=6.06u l=6.06u
xc8 right plate cap_cmim w=6.06u l=6.06u
xc9 right plate cap_cmim w=6.06u l=6.06u
xcbot plate 0 cparasitic c=50f
xcwire OUT 0 cparasitic c=30f
xcright right 0 cparasitic c=20f
xsr right VOCM ON OFF VDDA 0 switch_tg

.control
save v(OUT) v(IN) v(CH)
tran 10n 192u 0 50n
let error = v(OUT) - v(IN)
let source_error = v(OUT) - 1.0

* averages over two whole chopper periods, 64 us to 192 us, after one period of settling
meas tran total integ error from=64u to=192u
meas tran high integ error from=64u to=96u
meas tran low integ error from=96u to=128u
meas tran source_total integ source_error from=64u to=192u
let offset = abs(total/128e-6)*1e6
let raw = abs(high - low)/2/32e-6*1e6
let source_offset = abs(source_total/128e-6)*1e6
echo "offset_uv = $&offset"
echo "raw_offset_uv = $&raw"
echo "source_offset_uv = $&source_offset"
.endc
