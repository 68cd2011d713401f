fine buffer input noise at the chopping frequency, choppers held

* the buffer is clocked in use and ngspice has no periodic noise analysis, so this is an
* estimate: the unchopped amplifier with CH held high, from .noise at 15.625 kHz

* supplies and references, bias and VOCM from bias_gen as in the channel
vdd VDDA 0 {vdd}
xbias VDDA 0 IB VDDA VDDA VDDA VDDA VDDA VDDA VDDA vocms bias_gen
rocm vocms VOCM 1k
von ons 0 {vdd}
ron ons ON 50
voff offs 0 0
roff offs OFF 50
vin ins 0 dc 1.0 ac 1
rin ins IN 5k
cin IN 0 5p

* buffer in unity gain, chopper held
xbuf VDDA 0 IB IN OUT OUT ON OFF buffer_fine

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
noise v(OUT) vin lin 1 15.625k 15.625k 1
setplot noise1

* the post script checks every device and works out the figure, because the extracted
* netlist renames the devices and a deck cannot test for a vector by pattern
set filetype=ascii
write fine_noise.raw
.endc
.end
