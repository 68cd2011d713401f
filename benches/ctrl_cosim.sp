ctrl_cosim: controller in d_cosim driving clock_gen and buffer_timing through level_up, ten cycles into frame 0
.include $ROOT/benches/controller.spice

* supplies ramp up from zero, because the operating point of the hv logic with its latches often fails to converge
vdda VDDA 0 pwl(0 0 1u {vdd})
vdddctl vddd_ctl 0 pwl(0 0 1u {vddd})
vdddana vddd_ana 0 pwl(0 0 1u {vddd})
vvddsense vdd_sense 0 {vdd}
vvdddsense vddd_sense 0 {vddd}

* bias as in the channel, spare sinks on VDDA
xbias VDDA 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA IB vocm bias_gen

* clock rising at 0, the comparator stand-in and frame 0's start, from benches/pulses.py
.include $ROOT/benches/pulses/ctrl_cosim.inc

* reset released in the middle of the third high phase
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 18u 0 18.005u {vddd})
rrstn rstn_src rst_n 50
vosr osr_src 0 0
rosr osr_src osr 50
vtm1 tm1_src 0 0
rtm1 tm1_src tm1 50
vtm0 tm0_src 0 0
rtm0 tm0_src tm0 50

* comparator stand-in at VDDA level, a 3-cycle pattern changing at clk falling, into level_down
rq q_src q 50
xdown VDDA vddd_ana 0 q bs level_down

xctrl vddd_ctl 0 clk rst_n osr tm1 tm0 bs rsti chop short callow fallow eof drdy ovr dtm1 dtm0 dosr
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 controller

* logic up to VDDA
xupclk VDDA vddd_ana 0 clk clk_a clkb_a level_up
xupchop VDDA vddd_ana 0 chop chop_a chopb_a level_up
xuprst VDDA vddd_ana 0 rsti rst_a rstb_a level_up
xupshort VDDA vddd_ana 0 short short_a shortb_a level_up
xupcallow VDDA vddd_ana 0 callow callow_a callowb_a level_up
xupfallow VDDA vddd_ana 0 fallow fallow_a fallowb_a level_up

xclocks VDDA 0 clk_a chop_a ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch ch chb clock_gen
xtiming VDDA 0 IB ph1d short_a callow_a fallow_a enc encb enf enfb sel selb buffer_timing

* switch gates of the chip on each phase and enable, and their wires
xlph1 ph1 0 cparasitic c=260f
xlph1b ph1b 0 cparasitic c=260f
xlph1d ph1d 0 cparasitic c=260f
xlph1db ph1db 0 cparasitic c=260f
xlph2 ph2 0 cparasitic c=260f
xlph2b ph2b 0 cparasitic c=260f
xlph2d ph2d 0 cparasitic c=260f
xlph2db ph2db 0 cparasitic c=260f
xllatch latch 0 cparasitic c=50f
xlch ch 0 cparasitic c=100f
xlchb chb 0 cparasitic c=100f
xlenc enc 0 cparasitic c=80f
xlencb encb 0 cparasitic c=80f
xlenf enf 0 cparasitic c=80f
xlenfb enfb 0 cparasitic c=80f
xlsel sel 0 cparasitic c=80f
xlselb selb 0 cparasitic c=80f
xlrst rst_a 0 cparasitic c=100f
xlrstb rstb_a 0 cparasitic c=100f

.control
* wall clock at the start and end, kept in the run folder
shell date +%s.%N | tee ctrl_cosim.clock
save clk rst_n rsti rst_a chop ch ph1 ph1d ph2 ph2d latch enc enf drdy eof vdd_sense vddd_sense
let stop_time = frame_start + 80u
let cycle7 = frame_start + 55u
let cycle3 = frame_start + 20u
tran 100n $&stop_time
let half = v(vdd_sense)[0] / 2
let half_logic = v(vddd_sense)[0] / 2
set th = "$&half"
set thl = "$&half_logic"

* cycle 7 of frame 0
meas tran clk_rise when v(clk)=$thl rise=1 td=$&cycle7
meas tran clk_fall when v(clk)=$thl fall=1 td=$&cycle7
meas tran ph1_rise when v(ph1)=$th rise=1 td=$&cycle7
meas tran ph1_fall when v(ph1)=$th fall=1 td=$&cycle7
meas tran ph1d_rise when v(ph1d)=$th rise=1 td=$&cycle7
meas tran ph1d_fall when v(ph1d)=$th fall=1 td=$&cycle7
meas tran ph2_fall when v(ph2)=$th fall=1 td=$&cycle7
meas tran ph2d_fall when v(ph2d)=$th fall=1 td=$&cycle7
meas tran ph2_rise when v(ph2)=$th rise=1 td=$&cycle7
meas tran latch_rise when v(latch)=$th rise=1 td=$&cycle7
meas tran enc_rise when v(enc)=$th rise=1 td=$&cycle7
meas tran enc_fall when v(enc)=$th fall=1 td=$&cycle7
meas tran enf_rise when v(enf)=$th rise=1 td=$&cycle7
meas tran enf_fall when v(enf)=$th fall=1 td=$&cycle7

* chopper: CHOP high in cycles 3 to 6, so CH rises in PH2 of cycle 3 and falls in PH2 of cycle 7
meas tran ch_rise when v(ch)=$th rise=1 td=$&cycle3
meas tran ch_fall when v(ch)=$th fall=1 td=$&cycle3

* reset: frame 0 starts at edge WARMUP + 1 after the release, RSTI falls at its edge 1
meas tran rst_release when v(rst_n)=$thl rise=1
meas tran rsti_fall when v(rst_a)=$th fall=1 td=20u

let ph1_rise_ns = (ph1_rise - clk_rise) * 1e9
let ph1_fall_ns = (ph1_fall - clk_fall) * 1e9
let ph2_fall_ns = (ph2_fall - clk_rise) * 1e9
let ph2_rise_ns = (ph2_rise - clk_fall) * 1e9
let ph1d_lag_ns = (ph1d_fall - ph1_fall) * 1e9
let ph2d_lag_ns = (ph2d_fall - ph2_fall) * 1e9
let nonoverlap_rise_ns = (ph1_rise - ph2d_fall) * 1e9
let nonoverlap_fall_ns = (ph2_rise - ph1d_fall) * 1e9
let latch_vs_ph1_ns = (latch_rise - ph1_fall) * 1e9
let enc_on_ns = (enc_rise - ph1d_rise) * 1e9
let enc_off_us = (enc_fall - ph1d_rise) * 1e6
let enf_on_us = (enf_rise - ph1d_rise) * 1e6
let enf_off_ns = (enf_fall - ph1d_fall) * 1e9
let ch_rise_ns = (ch_rise - frame_start - 28u) * 1e9
let ch_fall_ns = (ch_fall - frame_start - 60u) * 1e9
let rsti_high_us = (rsti_fall - rst_release) * 1e6
let rsti_fall_ns = (rsti_fall - frame_start - 8u) * 1e9
echo "ph1_rise_ns = $&ph1_rise_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ph2_fall_ns = $&ph2_fall_ns"
echo "ph2_rise_ns = $&ph2_rise_ns"
echo "ph1d_lag_ns = $&ph1d_lag_ns"
echo "ph2d_lag_ns = $&ph2d_lag_ns"
echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"
echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
echo "latch_vs_ph1_ns = $&latch_vs_ph1_ns"
echo "enc_on_ns = $&enc_on_ns"
echo "enc_off_us = $&enc_off_us"
echo "enf_on_us = $&enf_on_us"
echo "enf_off_ns = $&enf_off_ns"
echo "ch_rise_ns = $&ch_rise_ns"
echo "ch_fall_ns = $&ch_fall_ns"
echo "rsti_high_us = $&rsti_high_us"
echo "rsti_fall_ns = $&rsti_fall_ns"

* wall time of the whole run
shell date +%s.%N | tee -a ctrl_cosim.clock
fopen clock ctrl_cosim.clock
fread start $clock length
fread stop $clock length
fclose $clock
let cost_s_per_cycle = ($stop - $start) / 45
echo "cost_s_per_cycle = $&cost_s_per_cycle"
rusage trantime traniter
.endc
.end
