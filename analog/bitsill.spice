* analog top of the channel
.subckt bitsill VDDA VDDD VSS VREF INP INN CLK CHOP RSTI SHORT CALLOW FALLOW BS

xbias VDDA VSS ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vocm bias_gen

* logic inputs up to VDDA
* spice names ignore case, so the VDDA-level nets carry an _hv suffix to stay apart from the ports
xupclk VDDA VDDD VSS CLK clk_hv clkb_hv level_up
xupchop VDDA VDDD VSS CHOP chop_hv chopb_hv level_up
xuprst VDDA VDDD VSS RSTI rst rstb level_up
xupshort VDDA VDDD VSS SHORT short_hv shortb_hv level_up
xupcallow VDDA VDDD VSS CALLOW callow_hv callowb_hv level_up
xupfallow VDDA VDDD VSS FALLOW fallow_hv fallowb_hv level_up

xclocks VDDA VSS clk_hv chop_hv ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch ch chb clock_gen
xtiming VDDA VSS ib8 ph1d short_hv callow_hv fallow_hv enc encb enf enfb sel selb buffer_timing

* input legs
xlegp VDDA VSS ib1 ib2 INP VREF sampp enc encb enf enfb sel selb ch chb input_leg
xlegn VDDA VSS ib3 ib4 INN VREF sampn enc encb enf enfb sel selb ch chb input_leg

xmod VDDA VSS ib5 ib6 ib7 vocm VREF sampp sampn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch rst rstb q qb modulator

* bit down to VDDD
xdown VDDA VDDD VSS q BS level_down

* phase and enable routing across the core
xwph1 ph1 VSS cparasitic c=60f
xwph1d ph1d VSS cparasitic c=60f
xwph2 ph2 VSS cparasitic c=60f
xwph2d ph2d VSS cparasitic c=60f
xwlatch latch VSS cparasitic c=30f
xwch ch VSS cparasitic c=40f
xwchb chb VSS cparasitic c=40f
xwvocm vocm VSS cparasitic c=50f
.ends bitsill
