* bitsill_ctrl in d_cosim, with the kit's standard cells as output drivers on VDDD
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
* the outputs leave inverted and the sg13g2_inv_1 drivers restore them, so every pin has a real gate edge
acore [clk_d rst_d osr_d tm1_d tm0_d bs_d]
+ [~rsti_d ~chop_d ~short_d ~callow_d ~fallow_d ~eof_d ~drdy_d ~ovr_d ~dtm1_d ~dtm0_d ~dosr_d
+ ~d15_d ~d14_d ~d13_d ~d12_d ~d11_d ~d10_d ~d9_d ~d8_d ~d7_d ~d6_d ~d5_d ~d4_d ~d3_d ~d2_d ~d1_d ~d0_d] core
.model core d_cosim simulation="$ROOT/build/rtl/bitsill_ctrl_cosim.so"

aout [rsti_d chop_d short_d callow_d fallow_d eof_d drdy_d ovr_d dtm1_d dtm0_d dosr_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [rsti_n chop_n short_n callow_n fallow_n eof_n drdy_n ovr_n dtm1_n dtm0_n dosr_n
+ d15_n d14_n d13_n d12_n d11_n d10_n d9_n d8_n d7_n d6_n d5_n d4_n d3_n d2_n d1_n d0_n] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* output drivers
xdrsti RSTI rsti_n VDDD VSS sg13g2_inv_1
xdchop CHOP chop_n VDDD VSS sg13g2_inv_1
xdshort SHORT short_n VDDD VSS sg13g2_inv_1
xdcallow CALLOW callow_n VDDD VSS sg13g2_inv_1
xdfallow FALLOW fallow_n VDDD VSS sg13g2_inv_1
xdeof EOF eof_n VDDD VSS sg13g2_inv_1
xddrdy DRDY drdy_n VDDD VSS sg13g2_inv_1
xdovr OVR ovr_n VDDD VSS sg13g2_inv_1
xddtm1 DTM1 dtm1_n VDDD VSS sg13g2_inv_1
xddtm0 DTM0 dtm0_n VDDD VSS sg13g2_inv_1
xddosr DOSR dosr_n VDDD VSS sg13g2_inv_1
xdd15 D15 d15_n VDDD VSS sg13g2_inv_1
xdd14 D14 d14_n VDDD VSS sg13g2_inv_1
xdd13 D13 d13_n VDDD VSS sg13g2_inv_1
xdd12 D12 d12_n VDDD VSS sg13g2_inv_1
xdd11 D11 d11_n VDDD VSS sg13g2_inv_1
xdd10 D10 d10_n VDDD VSS sg13g2_inv_1
xdd9 D9 d9_n VDDD VSS sg13g2_inv_1
xdd8 D8 d8_n VDDD VSS sg13g2_inv_1
xdd7 D7 d7_n VDDD VSS sg13g2_inv_1
xdd6 D6 d6_n VDDD VSS sg13g2_inv_1
xdd5 D5 d5_n VDDD VSS sg13g2_inv_1
xdd4 D4 d4_n VDDD VSS sg13g2_inv_1
xdd3 D3 d3_n VDDD VSS sg13g2_inv_1
xdd2 D2 d2_n VDDD VSS sg13g2_inv_1
xdd1 D1 d1_n VDDD VSS sg13g2_inv_1
xdd0 D0 d0_n VDDD VSS sg13g2_inv_1
.ends controller
