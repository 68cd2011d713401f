input leg settling after a 1.0 V step at the rise of PH1

* clock_gen and buffer_timing are replaced by bench pulse sources here, at the nominal times:
* CLK rises at 4 us, PH1 and PH1D rise 20 ns later, PH1 falls at 8.0 us and PH1D at 8.02 us,
* ENC from PH1D to 5.5 us, ENF from 5.0 us to the fall of PH1D. CH stays high, since it only
* changes at the start of PH2, and every run uses the same state.
.param vstart=0.5
.param vfinal=1.5

* supplies and references, bias and VOCM from bias_gen as in the channel
vdd VDDA 0 {vdd}
xbias VDDA 0 IBC IBF VDDA VDDA VDDA VDDA VDDA VDDA vocms bias_gen
vref vrefs 0 1.0
rref vrefs VREF 1
cref VREF 0 100n
rocm vocms VOCM 1k

* input step through the electrode impedance
vin ins 0 pulse({vstart} {vfinal} 4.02u 5n 5n 10u 20u)
rin ins IN 5k
cin IN 0 5p

* phases
vph2 ph2s 0 pulse({vdd} 0 3.98u 5n 5n 10u 20u)
vph2b ph2bs 0 pulse(0 {vdd} 3.98u 5n 5n 10u 20u)
vph2d ph2ds 0 pulse({vdd} 0 4.0u 5n 5n 10u 20u)
vph2db ph2dbs 0 pulse(0 {vdd} 4.0u 5n 5n 10u 20u)
vph1 ph1s 0 pulse(0 {vdd} 4.02u 5n 5n 3.975u 20u)
vph1b ph1bs 0 pulse({vdd} 0 4.02u 5n 5n 3.975u 20u)
vph1d ph1ds 0 pulse(0 {vdd} 4.02u 5n 5n 3.995u 20u)
vph1db ph1dbs 0 pulse({vdd} 0 4.02u 5n 5n 3.995u 20u)
venc encs 0 pulse(0 {vdd} 4.02u 5n 5n 1.475u 20u)
vencb encbs 0 pulse({vdd} 0 4.02u 5n 5n 1.475u 20u)
venf enfs 0 pulse(0 {vdd} 5.0u 5n 5n 3.015u 20u)
venfb enfbs 0 pulse({vdd} 0 5.0u 5n 5n 3.015u 20u)
vsel sels 0 {vdd}
vselb selbs 0 0
vch chs 0 {vdd}
vchb chbs 0 0
rph2 ph2s PH2 50
rph2b ph2bs PH2B 50
rph2d ph2ds PH2D 50
rph2db ph2dbs PH2DB 50
rph1 ph1s PH1 50
rph1b ph1bs PH1B 50
rph1d ph1ds PH1D 50
rph1db ph1dbs PH1DB 50
renc encs ENC 50
rencb encbs ENCB 50
renf enfs ENF 50
renfb enfbs ENFB 50
rsel sels SEL 50
rselb selbs SELB 50
rch chs CH 50
rchb chbs CHB 50

* leg under test
.include $ROOT/analog/input_leg.spice
xleg VDDA 0 IBC IBF IN VREF SAMP ENC ENCB ENF ENFB SEL SELB CH CHB input_leg

* sampling load: C1 and the int1 input switches, DAC low level in PH2
xs1 SAMP plate PH1D PH1DB VDDA 0 switch_tg
xdac plate 0 PH2D PH2DB VDDA 0 switch_tg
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
xcright right 0 cparasitic c=20f
xs1r right VOCM PH1 PH1B VDDA 0 switch_tg
* the integrator summing node is stood in for by VOCM in PH2
xs2r right VOCM PH2 PH2B VDDA 0 switch_tg

.control
save v(SAMP) v(xleg.fine)

* rising step and its reference, whose input sits at 1.5 V from the start
* measures keep seven digits, so SAMP is measured as its distance from the final value
tran 1n 8.1u 0 2n
let residue = v(SAMP) - 1.5
meas tran rise_end find residue at=8.0u
meas tran rise_coarse find residue at=5.0u
meas tran rise_start when v(xleg.fine)=0.8 rise=1
meas tran rise_stop when v(xleg.fine)=1.2 rise=1
alterparam vstart=1.5
reset
tran 1n 8.1u 0 2n
let residue = v(SAMP) - 1.5
meas tran rise_ref_end find residue at=8.0u

* falling step and its reference
alterparam vstart=1.5
alterparam vfinal=0.5
reset
tran 1n 8.1u 0 2n
let residue = v(SAMP) - 0.5
meas tran fall_end find residue at=8.0u
meas tran fall_coarse find residue at=5.0u
meas tran fall_start when v(xleg.fine)=1.2 fall=1
meas tran fall_stop when v(xleg.fine)=0.8 fall=1
alterparam vstart=0.5
reset
tran 1n 8.1u 0 2n
let residue = v(SAMP) - 0.5
meas tran fall_ref_end find residue at=8.0u

* settling error, and the coarse residue when ENF connects
let rise_error = abs(tran1.rise_end - tran2.rise_ref_end)*1e6
let fall_error = abs(tran3.fall_end - fall_ref_end)*1e6
let error = rise_error
if fall_error > rise_error
  let error = fall_error
end
let coarse_rise = abs(tran1.rise_coarse)*1e3
let coarse_fall = abs(tran3.fall_coarse)*1e3
let offset = tran2.rise_ref_end*1e6

* slew of the fine buffer on its own output, before ENF connects it
let rise_slew = 0.4/(tran1.rise_stop - tran1.rise_start)/1e6
let fall_slew = 0.4/(tran3.fall_stop - tran3.fall_start)/1e6
echo "error_uv = $&error"
echo "rise_error_uv = $&rise_error"
echo "fall_error_uv = $&fall_error"
echo "precharge_rise_mv = $&coarse_rise"
echo "precharge_fall_mv = $&coarse_fall"
echo "static_offset_uv = $&offset"
echo "fine_rise_slew_v_per_us = $&rise_slew"
echo "fine_fall_slew_v_per_us = $&fall_slew"
.endc
.end
