coarse buffer loop gain, unity gain, unloaded and with the sampling load

* supplies and references, bias and VOCM from bias_gen as in the channel
vdd VDDA 0 {vdd}
xbias VDDA 0 IB1 IB2 VDDA VDDA VDDA VDDA VDDA VDDA vocms bias_gen
vref vrefs 0 1.0
rref vrefs VREF 1
cref VREF 0 100n
von ons 0 {vdd}
ron ons ON 50
voff offs 0 0
roff offs OFF 50
vin ins 0 1.0

* each loop is broken between OUT and INN by a series voltage source and a shunt current
* source, and the two injections are combined into the loop gain by the double-injection formula

* unloaded
rin1 ins IN1 5k
cin1 IN1 0 5p
xbuf1 VDDA 0 IB1 IN1 fb1 out1 buffer_coarse
vbreak1 fb1 out1 dc 0 ac 1
iinj1 0 fb1 dc 0 ac 0

* with the sampling load
rin2 ins IN2 5k
cin2 IN2 0 5p
xbuf2 VDDA 0 IB2 IN2 fb2 out2 buffer_coarse
vbreak2 fb2 out2 dc 0 ac 1
iinj2 0 fb2 dc 0 ac 0
xsw2 out2 plate2 ON OFF VDDA 0 switch_tg
xdach2 plate2 VREF OFF ON VDDA 0 switch_tg
xdacl2 plate2 0 OFF ON VDDA 0 switch_tg
xc2u1 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u2 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u3 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u4 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u5 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u6 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u7 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u8 right2 plate2 cap_cmim w=6.06u l=6.06u
xc2u9 right2 plate2 cap_cmim w=6.06u l=6.06u
xcbot2 plate2 0 cparasitic c=50f
xcwire2 out2 0 cparasitic c=30f
xcright2 right2 0 cparasitic c=20f
rocm2 vocms VOCM2 1k
xsr2 right2 VOCM2 ON OFF VDDA 0 switch_tg

.control
ac dec 40 1k 1g
let tv1 = -v(out1)/v(fb1)
let tv2 = -v(out2)/v(fb2)
alter @vbreak1[acmag] = 0
alter @iinj1[acmag] = 1
alter @vbreak2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 1g
let ti1 = i(vbreak1)/(1 - i(vbreak1))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let g1 = db(t1)
let p1 = 180/pi*cph(t1)
let ti2 = i(vbreak2)/(1 - i(vbreak2))
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let g2 = db(t2)
let p2 = 180/pi*cph(t2)

* phase margin at the first crossing, and the highest loop gain from twice that frequency up
meas ac ugf1 when g1=0 fall=1
meas ac phase1 find p1 at=ugf1
let above1 = 2*ugf1
meas ac peak1 max g1 from=$&above1 to=1e9
meas ac ugf2 when g2=0 fall=1
meas ac phase2 find p2 at=ugf2
let above2 = 2*ugf2
meas ac peak2 max g2 from=$&above2 to=1e9
let pm = 180 + phase1
let peak = peak1
let ugfmin = ugf1
if 180 + phase2 < pm
  let pm = 180 + phase2
end
if peak2 > peak
  let peak = peak2
end
if ugf2 < ugfmin
  let ugfmin = ugf2
end
let ugf_mhz = ugfmin/1e6
echo "ugf_min_mhz = $&ugf_mhz"
echo "hf_peak_db = $&peak"
* a second crossing above the first would make the margin at the first one meaningless
if peak < 0
  echo "pm_deg = $&pm"
else
  echo "loop gain returns above 0 dB beyond the crossover, no phase margin printed"
end
.endc
.end
