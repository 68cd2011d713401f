fine buffer loop gain, unity gain, both chopper states, unloaded and with the sampling load

* supplies and references, bias and VOCM from bias_gen as in the channel
vdd VDDA 0 {vdd}
xbias VDDA 0 IB1 IB2 IB3 IB4 VDDA VDDA VDDA VDDA vocms bias_gen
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

* CH high, unloaded
rin1 ins IN1 5k
cin1 IN1 0 5p
xbuf1 VDDA 0 IB1 IN1 fb1 out1 ON OFF buffer_fine
vbreak1 fb1 out1 dc 0 ac 1
iinj1 0 fb1 dc 0 ac 0

* CH high, with the sampling load
rin2 ins IN2 5k
cin2 IN2 0 5p
xbuf2 VDDA 0 IB2 IN2 fb2 out2 ON OFF buffer_fine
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

* CHB high, unloaded
rin3 ins IN3 5k
cin3 IN3 0 5p
xbuf3 VDDA 0 IB3 IN3 fb3 out3 OFF ON buffer_fine
vbreak3 fb3 out3 dc 0 ac 1
iinj3 0 fb3 dc 0 ac 0

* CHB high, with the sampling load
rin4 ins IN4 5k
cin4 IN4 0 5p
xbuf4 VDDA 0 IB4 IN4 fb4 out4 OFF ON buffer_fine
vbreak4 fb4 out4 dc 0 ac 1
iinj4 0 fb4 dc 0 ac 0
xsw4 out4 plate4 ON OFF VDDA 0 switch_tg
xdach4 plate4 VREF OFF ON VDDA 0 switch_tg
xdacl4 plate4 0 OFF ON VDDA 0 switch_tg
xc4u1 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u2 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u3 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u4 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u5 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u6 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u7 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u8 right4 plate4 cap_cmim w=6.06u l=6.06u
xc4u9 right4 plate4 cap_cmim w=6.06u l=6.06u
xcbot4 plate4 0 cparasitic c=50f
xcwire4 out4 0 cparasitic c=30f
xcright4 right4 0 cparasitic c=20f
rocm4 vocms VOCM4 1k
xsr4 right4 VOCM4 ON OFF VDDA 0 switch_tg

.control
ac dec 40 1k 1g
let tv1 = -v(out1)/v(fb1)
let tv2 = -v(out2)/v(fb2)
let tv3 = -v(out3)/v(fb3)
let tv4 = -v(out4)/v(fb4)
alter @vbreak1[acmag] = 0
alter @iinj1[acmag] = 1
alter @vbreak2[acmag] = 0
alter @iinj2[acmag] = 1
alter @vbreak3[acmag] = 0
alter @iinj3[acmag] = 1
alter @vbreak4[acmag] = 0
alter @iinj4[acmag] = 1
ac dec 40 1k 1g
let ti1 = i(vbreak1)/(1 - i(vbreak1))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let g1 = db(t1)
let p1 = 180/pi*cph(t1)
let ti2 = i(vbreak2)/(1 - i(vbreak2))
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let g2 = db(t2)
let p2 = 180/pi*cph(t2)
let ti3 = i(vbreak3)/(1 - i(vbreak3))
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let g3 = db(t3)
let p3 = 180/pi*cph(t3)
let ti4 = i(vbreak4)/(1 - i(vbreak4))
let t4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let g4 = db(t4)
let p4 = 180/pi*cph(t4)

* phase margin at the first crossing, and the highest loop gain from twice that frequency up
meas ac ugf1 when g1=0 fall=1
meas ac phase1 find p1 at=ugf1
let above1 = 2*ugf1
meas ac peak1 max g1 from=$&above1 to=1e9
meas ac ugf2 when g2=0 fall=1
meas ac phase2 find p2 at=ugf2
let above2 = 2*ugf2
meas ac peak2 max g2 from=$&above2 to=1e9
meas ac ugf3 when g3=0 fall=1
meas ac phase3 find p3 at=ugf3
let above3 = 2*ugf3
meas ac peak3 max g3 from=$&above3 to=1e9
meas ac ugf4 when g4=0 fall=1
meas ac phase4 find p4 at=ugf4
let above4 = 2*ugf4
meas ac peak4 max g4 from=$&above4 to=1e9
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
if 180 + phase3 < pm
  let pm = 180 + phase3
end
if peak3 > peak
  let peak = peak3
end
if ugf3 < ugfmin
  let ugfmin = ugf3
end
if 180 + phase4 < pm
  let pm = 180 + phase4
end
if peak4 > peak
  let peak = peak4
end
if ugf4 < ugfmin
  let ugfmin = ugf4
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
