* whole-channel test environment: bench supplies, sources and the controller
* expects .param vin (differential volts), osr (1 for 512), tm1, tm0

* supplies ramp up in 2 us, because the hv latches have no dc solution at full supply
vdda vdda 0 pwl(0 0 2u {vdd})
* bitsill's own VDDD (level shifters) apart from the controller's
vdddana vddd_ana 0 pwl(0 0 2u {vddd})
vdddctl vddd_ctl 0 pwl(0 0 2u {vddd})

vrefsrc vref_src 0 pwl(0 0 2u 1.0)
rref vref_src vref 1
cref vref 0 100n

vinp inp_src 0 {1.0 + vin / 2}
rinp inp_src inp 5k
cinp inp 0 5p
vinn inn_src 0 {1.0 - vin / 2}
rinn inn_src inn 5k
cinn inn 0 5p

* the 125 kHz clock, vclk into rclk, is written by benches/whole.py up to each run's stop time
rclk clk_src clk 50
* released mid-cycle, so the first counted edge is at 16 us
vrstn rstn_src 0 pwl(0 0 12u 0 12.005u {vddd})
rrstn rstn_src rst_n 50
vosr osr_src 0 {osr * vddd}
rosr osr_src osr_pin 50
vtm1 tm1_src 0 {tm1 * vddd}
rtm1 tm1_src tm1_pin 50
vtm0 tm0_src 0 {tm0 * vddd}
rtm0 tm0_src tm0_pin 50

xctrl vddd_ctl 0 clk rst_n osr_pin tm1_pin tm0_pin bs rsti chop short callow fallow eof drdy ovr dtm1 dtm0 dosr
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 controller

xchip vdda vddd_ana 0 vref inp inn clk chop rsti short callow fallow bs bitsill

