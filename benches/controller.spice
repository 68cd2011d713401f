* bitsill_ctrl in d_cosim, with kit standard cells driving the analog blocks on VDDD
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt controller VDDD VSS CLK RST_N OSR TM1 TM0 BS RSTI CHOP SHORT CALLOW FALLOW EOF
+ DRDY OVR DTM1 DTM0 DOSR D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0

* input pins, about one gate each
xlclk CLK VSS cparasitic c=5f
xlrst RST_N VSS cparasitic c=5f
xlosr OSR VSS cparasitic c=5f
xltm1 TM1 VSS cparasitic c=5f
xltm0 TM0 VSS cparasitic c=5f
xlbs BS VSS cparasitic c=5f

ain [CLK RST_N OSR TM1 TM0 BS] [clk_d rst_d osr_d tm1_d tm0_d bs_d] pin_in
.model pin_in adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}

* one input vector and one output vector, most significant bit first
* the outputs into the analog blocks leave inverted and sg13g2_inv_1 drivers restore them, so each has a real gate
* edge; the pins that leave the IP come straight from a bridge with 1 ns edges into their pin load
acore [clk_d rst_d osr_d tm1_d tm0_d bs_d]
+ [~rsti_d ~chop_d ~short_d ~callow_d ~fallow_d
+ eof_d drdy_d ovr_d dtm1_d dtm0_d dosr_d d15_d d14_d d13_d d12_d d11_d
+ d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] core
.model core d_cosim simulation="$ROOT/build/rtl/bitsill_ctrl_cosim.so"

adrive [rsti_d chop_d short_d callow_d fallow_d] [rsti_n chop_n short_n callow_n fallow_n] drive_in
.model drive_in dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

apins [eof_d drdy_d ovr_d dtm1_d dtm0_d dosr_d d15_d d14_d d13_d d12_d d11_d
+ d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [EOF DRDY OVR DTM1 DTM0 DOSR D15 D14 D13 D12 D11
+ D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* drivers into the level shifters
xdrsti RSTI rsti_n VDDD VSS sg13g2_inv_1
xdchop CHOP chop_n VDDD VSS sg13g2_inv_1
xdshort SHORT short_n VDDD VSS sg13g2_inv_1
xdcallow CALLOW callow_n VDDD VSS sg13g2_inv_1
xdfallow FALLOW fallow_n VDDD VSS sg13g2_inv_1

* output pin loads
xleof EOF VSS cparasitic c=10f
xldrdy DRDY VSS cparasitic c=10f
xlovr OVR VSS cparasitic c=10f
xldtm1 DTM1 VSS cparasitic c=10f
xldtm0 DTM0 VSS cparasitic c=10f
xldosr DOSR VSS cparasitic c=10f
xld15 D15 VSS cparasitic c=10f
xld14 D14 VSS cparasitic c=10f
xld13 D13 VSS cparasitic c=10f
xld12 D12 VSS cparasitic c=10f
xld11 D11 VSS cparasitic c=10f
xld10 D10 VSS cparasitic c=10f
xld9 D9 VSS cparasitic c=10f
xld8 D8 VSS cparasitic c=10f
xld7 D7 VSS cparasitic c=10f
xld6 D6 VSS cparasitic c=10f
xld5 D5 VSS cparasitic c=10f
xld4 D4 VSS cparasitic c=10f
xld3 D3 VSS cparasitic c=10f
xld2 D2 VSS cparasitic c=10f
xld1 D1 VSS cparasitic c=10f
xld0 D0 VSS cparasitic c=10f
.ends controller
