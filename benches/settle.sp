input leg settling after a 1.0 V step at the rise of PH1

* the phases and enables come from clock_gen and buffer_timing through level_up, so each corner has its own
* ENC and ENF window. CLK rises at 4 us and falls at 8 us. CHOP is held high, so CH is high from the first PH2
* and every run uses the same state.
.param vstart=0.5
.param vfinal=1.5

* supplies ramp up from zero for the hv logic's latches; bias and VOCM from bias_gen as in the channel
vdd VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
vsense vdd_sense 0 {vdd}
xbias VDDA 0 IBC IBF IBT VDDA VDDA VDDA VDDA VDDA vocms bias_gen
vref vrefs 0 1.0
rref vrefs VREF 1
cref VREF 0 100n
rocm vocms VOCM 1k

* input step through the electrode impedance, 20 ns after the CLK edge as PH1 rises
vin ins 0 pulse({vstart} {vfinal} 4.02u 5n 5n 10u 20u)
rin ins IN 5k
cin IN 0 5p

* controller outputs at VDDD level, normal mode
vclk clks 0 pwl(0 0 4u 0 4.005u {vddd} 8u {vddd} 8.005u 0)
vhigh highs 0 pwl(0 0 1u {vddd})
vlow lows 0 0
rclk clks CLK 50
rchop highs CHOP 50
rshort lows SHORT 50
rcallow highs CALLOW 50
rfallow highs FALLOW 50

* phases and enables as in bitsill
xupclk VDDA VDDD 0 CLK clk_hv clkb_hv level_up
xupchop VDDA VDDD 0 CHOP chop_hv chopb_hv level_up
xupshort VDDA VDDD 0 SHORT short_hv shortb_hv level_up
xupcallow VDDA VDDD 0 CALLOW callow_hv callowb_hv level_up
xupfallow VDDA VDDD 0 FALLOW fallow_hv fallowb_hv level_up
xclocks VDDA 0 clk_hv chop_hv PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB LATCH CH CHB clock_gen
xtiming VDDA 0 IBT PH1D short_hv callow_hv fallow_hv ENC ENCB ENF ENFB SEL SELB buffer_timing
xwph1 PH1 0 cparasitic c=60f
xwph1d PH1D 0 cparasitic c=60f
xwph2 PH2 0 cparasitic c=60f
xwph2d PH2D 0 cparasitic c=60f
xwlatch LATCH 0 cparasitic c=30f
xwch CH 0 cparasitic c=40f
xwchb CHB 0 cparasitic c=40f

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
save v(SAMP) v(xleg.fine) v(ENF) v(PH2) v(vdd_sense)

* rising step and its reference, whose input sits at 1.5 V from the start
* measures keep seven digits, so SAMP is measured as its distance from the final value
tran 1n 8.1u 0 2n
let half = v(vdd_sense)[0] / 2
set half = "$&half"
let residue = v(SAMP) - 1.5
meas tran rise_end find residue at=8.0u
meas tran rise_enf when v(ENF)=$half rise=1
meas tran rise_coarse find residue at=$&rise_enf
meas tran rise_cycle when v(PH2)=$half fall=last
meas tran rise_start when v(xleg.fine)=0.8 rise=1 td=$&rise_cycle
meas tran rise_stop when v(xleg.fine)=1.2 rise=1 td=$&rise_cycle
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
meas tran fall_enf when v(ENF)=$half rise=1
meas tran fall_coarse find residue at=$&fall_enf
meas tran fall_cycle when v(PH2)=$half fall=last
meas tran fall_start when v(xleg.fine)=1.2 fall=1 td=$&fall_cycle
meas tran fall_stop when v(xleg.fine)=0.8 fall=1 td=$&fall_cycle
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

* slew of the fine buffer on its own output before ENF connects it, timed from the only fall of PH2 in the run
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
