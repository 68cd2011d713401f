fine buffer input noise at the chopping frequency, choppers held

* the buffer is clocked in use and ngspice has no periodic noise analysis, so this is an
* estimate: the unchopped amplifier with CH held high, from .noise at 15.625 kHz

* supplies and references
vdd VDDA 0 {vdd}
vocms vocms 0 1.4
rocm vocms VOCM 1k
von ons 0 {vdd}
ron ons ON 50
voff offs 0 0
roff offs OFF 50
ibias IB 0 10u
cib IB 0 100f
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

* a fully-on hv nfet can report negative thermal noise, which reads as nan or a low total,
* so every closed chopper switch must show a positive contribution before a figure is printed
let sane = 1
if onoise_n.xbuf.xchi1n.nsg13_hv_nmos_idid > 0
else
  let sane = 0
  echo "switch xchi1n has no positive thermal noise"
end
if onoise_n.xbuf.xchi2n.nsg13_hv_nmos_idid > 0
else
  let sane = 0
  echo "switch xchi2n has no positive thermal noise"
end
if onoise_n.xbuf.xchn1.nsg13_hv_nmos_idid > 0
else
  let sane = 0
  echo "switch xchn1 has no positive thermal noise"
end
if onoise_n.xbuf.xchn2.nsg13_hv_nmos_idid > 0
else
  let sane = 0
  echo "switch xchn2 has no positive thermal noise"
end
if onoise_n.xbuf.xchi1p.nsg13_hv_pmos_idid > 0
else
  let sane = 0
  echo "switch xchi1p has no positive thermal noise"
end
if onoise_n.xbuf.xchi2p.nsg13_hv_pmos_idid > 0
else
  let sane = 0
  echo "switch xchi2p has no positive thermal noise"
end
if onoise_n.xbuf.xchp1.nsg13_hv_pmos_idid > 0
else
  let sane = 0
  echo "switch xchp1 has no positive thermal noise"
end
if onoise_n.xbuf.xchp2.nsg13_hv_pmos_idid > 0
else
  let sane = 0
  echo "switch xchp2 has no positive thermal noise"
end

* input-referred buffer noise, the source resistor removed
let share = onoise_rin/onoise_spectrum
let buffer = inoise_spectrum*sqrt(1 - share*share)*1e9
let pair = onoise_n.xbuf.xp1.nsg13_hv_pmos*inoise_spectrum/onoise_spectrum*1e9
if sane > 0 and share < 1
  echo "noise_nv = $&buffer"
  echo "pair_device_nv = $&pair"
end
.endc
.end
