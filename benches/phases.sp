phases: clock_gen, buffer_timing and level_up under the channel's loads, over a reset cycle and each test mode

* cycle k starts at the rising CLK edge at 4 + 8k us. RSTI is high from power-up to edge 1 and in the reset
* cycles 2, 4, 6 and 8, each of which starts a mode: 00 in cycles 0 and 1, 01 (shorted) in 2 and 3, 10 (coarse
* only) in 4 and 5, 11 (fine only) in 6 and 7, and 00 again from 8. CHOP is high in cycles 4 to 7, so CH rises
* in cycle 4 and falls in cycle 8. The comparator input changes sign at every edge, so Q toggles every cycle.

* supplies ramp up from zero, because the operating point of the hv logic with its latches often fails to converge
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
vvddsense vdd_sense 0 {vdd}
vvdddsense vddd_sense 0 {vddd}

* channel potential of the load switches, near the summing nodes and VOCM
vchan chan 0 {vdd/2}

xbias VDDA 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vocm bias_gen

* controller outputs and the comparator input, from benches/pulses.py
.include $ROOT/benches/pulses/phases.inc
rclk clk_src CLK 50
rchop chop_src CHOP 50
rrsti rsti_src RSTI 50
rshort short_src SHORT 50
rcallow callow_src CALLOW 50
rfallow fallow_src FALLOW 50

* as in bitsill
xupclk VDDA VDDD 0 CLK clk_hv clkb_hv level_up
xupchop VDDA VDDD 0 CHOP chop_hv chopb_hv level_up
xuprst VDDA VDDD 0 RSTI rst rstb level_up
xupshort VDDA VDDD 0 SHORT short_hv shortb_hv level_up
xupcallow VDDA VDDD 0 CALLOW callow_hv callowb_hv level_up
xupfallow VDDA VDDD 0 FALLOW fallow_hv fallowb_hv level_up

xclocks VDDA 0 clk_hv chop_hv ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db latch ch chb clock_gen
xtiming VDDA 0 ib8 ph1d short_hv callow_hv fallow_hv enc encb enf enfb sel selb buffer_timing

xwph1 ph1 0 cparasitic c=60f
xwph1d ph1d 0 cparasitic c=60f
xwph2 ph2 0 cparasitic c=60f
xwph2d ph2d 0 cparasitic c=60f
xwlatch latch 0 cparasitic c=30f
xwch ch 0 cparasitic c=40f
xwchb chb 0 cparasitic c=40f
xwvocm vocm 0 cparasitic c=50f

* switches of one integrator on PH1, PH2 and RST: top plates and reset in integrator, cmfb in ota_fd
.subckt integrator_gates VDDA CHAN PH1 PH1B PH2 PH2B RST RSTB
xtvp CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xtvn CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xrpp CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xrpn CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xsrtp CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xsrbp CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xsrtn CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xsrbn CHAN CHAN PH1 PH1B VDDA 0 switch_tg
xtsp CHAN CHAN PH2 PH2B VDDA 0 switch_tg
xtsn CHAN CHAN PH2 PH2B VDDA 0 switch_tg
xswtp CHAN CHAN PH2 PH2B VDDA 0 switch_tg
xswbp CHAN CHAN PH2 PH2B VDDA 0 switch_tg
xswtn CHAN CHAN PH2 PH2B VDDA 0 switch_tg
xswbn CHAN CHAN PH2 PH2B VDDA 0 switch_tg
xrsp CHAN CHAN RST RSTB VDDA 0 switch_tg
xrsn CHAN CHAN RST RSTB VDDA 0 switch_tg
.ends integrator_gates

* switches of one input leg, and the chopper devices of its fine buffer at buffer_fine's sizes
* the input chopper passes the input, the output chopper sits at the folding nodes near VSS and the
* mirror nodes near VDDA, so those channels are tied there
.subckt leg_gates VDDA CHAN ENC ENCB ENF ENFB SEL SELB CH CHB
xsel CHAN CHAN SEL SELB VDDA 0 switch_tg
xshort CHAN CHAN SELB SEL VDDA 0 switch_tg
xenc CHAN CHAN ENC ENCB VDDA 0 switch_tg
xenf CHAN CHAN ENF ENFB VDDA 0 switch_tg
xchi1n CHAN CH CHAN 0 sg13_hv_nmos w=4u l=0.45u
xchi1p CHAN CHB CHAN VDDA sg13_hv_pmos w=8u l=0.4u
xchi2n CHAN CH CHAN 0 sg13_hv_nmos w=4u l=0.45u
xchi2p CHAN CHB CHAN VDDA sg13_hv_pmos w=8u l=0.4u
xchi3n CHAN CHB CHAN 0 sg13_hv_nmos w=4u l=0.45u
xchi3p CHAN CH CHAN VDDA sg13_hv_pmos w=8u l=0.4u
xchi4n CHAN CHB CHAN 0 sg13_hv_nmos w=4u l=0.45u
xchi4p CHAN CH CHAN VDDA sg13_hv_pmos w=8u l=0.4u
xchn1 0 CH 0 0 sg13_hv_nmos w=2u l=0.45u
xchn2 0 CH 0 0 sg13_hv_nmos w=2u l=0.45u
xchn3 0 CHB 0 0 sg13_hv_nmos w=2u l=0.45u
xchn4 0 CHB 0 0 sg13_hv_nmos w=2u l=0.45u
xchp1 VDDA CHB VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xchp2 VDDA CHB VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xchp3 VDDA CH VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xchp4 VDDA CH VDDA VDDA sg13_hv_pmos w=4u l=0.4u
.ends leg_gates

* loads of the two integrators
xgates1 VDDA chan ph1 ph1b ph2 ph2b rst rstb integrator_gates
xgates2 VDDA chan ph1 ph1b ph2 ph2b rst rstb integrator_gates

* bottom-plate switches, c1 in int1, c3 and c4 in int2
xsip chan chan ph1d ph1db VDDA 0 switch_tg
xsin chan chan ph1d ph1db VDDA 0 switch_tg
xs3ip chan chan ph1d ph1db VDDA 0 switch_tg
xs3in chan chan ph1d ph1db VDDA 0 switch_tg
xs4rp chan chan ph1d ph1db VDDA 0 switch_tg
xs4rn chan chan ph1d ph1db VDDA 0 switch_tg
xsdp chan chan ph2d ph2db VDDA 0 switch_tg
xsdn chan chan ph2d ph2db VDDA 0 switch_tg
xs3rp chan chan ph2d ph2db VDDA 0 switch_tg
xs3rn chan chan ph2d ph2db VDDA 0 switch_tg
xs4dp chan chan ph2d ph2db VDDA 0 switch_tg
xs4dn chan chan ph2d ph2db VDDA 0 switch_tg

* loads of the two input legs
xlegp VDDA chan enc encb enf enfb sel selb ch chb leg_gates
xlegn VDDA chan enc encb enf enfb sel selb ch chb leg_gates

* comparator on LATCH, its input from a 10 mV differential step, Q into the dac switches and level_down
rdecp decp_src v2p 10k
rdecn decn_src v2n 10k
xwv2p v2p 0 cparasitic c=20f
xwv2n v2n 0 cparasitic c=20f
xcmp VDDA 0 ib7 v2p v2n latch q qb comparator
xdpr chan chan q qb VDDA 0 switch_tg
xdps chan chan qb q VDDA 0 switch_tg
xdnr chan chan qb q VDDA 0 switch_tg
xdns chan chan q qb VDDA 0 switch_tg
xdown VDDA VDDD 0 q bs level_down

.control
save CLK clk_hv rst ph1 ph1d ph2 ph2d latch q ch chb enc enf sel vdd_sense vddd_sense
tran 1n 76.5u 0 20n
let vdd_level = v(vdd_sense)[0]
let th_level = vdd_level / 2
let th10_level = vdd_level / 10
let th90_level = vdd_level * 0.9
let thl_level = v(vddd_sense)[0] / 2
set th = "$&th_level"
set th10 = "$&th10_level"
set th90 = "$&th90_level"
set thl = "$&thl_level"

* enables closed within PH1D
let encw = (v(enc) gt th_level) * (v(ph1d) gt th_level)
let enfw = (v(enf) gt th_level) * (v(ph1d) gt th_level)

* worst figures over the cycles, started where any real value replaces them
let nonoverlap_ph2d_ph1_ns = 1e3
let nonoverlap_ph1d_ph2_ns = 1e3
let ph1d_lag_ns = 1e3
let ph2d_lag_ns = 1e3
let latch_to_q_ns = -1e3
let q_to_ph2_ns = 1e3
let q_to_ph2d_ns = 1e3
let rst_lead_ns = 1e3
let rst_hold_us = 1e3
let rst_clear_ns = 1e3
let enc_end_min_us = 1e3
let enc_end_max_us = -1e3
let enf_start_min_us = 1e3
let enf_start_max_us = -1e3
let enc_closed_00_us = 1e3
let enf_closed_00_us = 1e3
let enc_closed_01_us = 1e3
let enf_closed_01_us = 1e3
let enc_closed_10_us = 1e3
let enf_closed_10_ns = -1e3
let enc_closed_11_ns = -1e3
let enf_closed_11_us = 1e3
let sel_high_min_v = 1e3
let sel_low_max_v = -1e3
let ch_after_ph1d_ns = 1e3
let ch_before_ph1d_us = 1e3

* each measure starts from -1 and must land inside its cycle, because a failed measure keeps its old value
foreach k 0 1 2 3 4 5 6 7 8
  let edge = $k + 1
  let next = $k + 2
  set edge = "$&edge"
  set next = "$&next"
  let tr = -1
  let tf = -1
  let trn = -1
  meas tran tr when v(CLK)=$thl rise=$edge
  meas tran tf when v(CLK)=$thl fall=$edge
  meas tran trn when v(CLK)=$thl rise=$next
  if (tr lt 0) or (tf lt tr) or (trn lt tf)
    echo "error: CLK edges of cycle $k not found"
    quit 1
  end

  let ph2f = -1
  let ph2df = -1
  let ph1r = -1
  let ph1dr = -1
  let ph1f = -1
  let ph1df = -1
  let ph2r = -1
  let ph2dr = -1
  let latchr = -1
  meas tran ph2f when v(ph2)=$th fall=1 td=$&tr
  meas tran ph2df when v(ph2d)=$th fall=1 td=$&tr
  meas tran ph1r when v(ph1)=$th rise=1 td=$&tr
  meas tran ph1dr when v(ph1d)=$th rise=1 td=$&tr
  meas tran ph1f when v(ph1)=$th fall=1 td=$&tf
  meas tran ph1df when v(ph1d)=$th fall=1 td=$&tf
  meas tran ph2r when v(ph2)=$th rise=1 td=$&tf
  meas tran ph2dr when v(ph2d)=$th rise=1 td=$&tf
  meas tran latchr when v(latch)=$th rise=1 td=$&tf
  let early = (ph2f lt tr) or (ph2df lt tr) or (ph1r lt tr) or (ph1dr lt tr)
  let late = (ph2f gt tf) or (ph2df gt tf) or (ph1r gt tf) or (ph1dr gt tf)
  let early = early or (ph1f lt tf) or (ph1df lt tf) or (ph2r lt tf) or (ph2dr lt tf) or (latchr lt tf)
  let late = late or (ph1f gt trn) or (ph1df gt trn) or (ph2r gt trn) or (ph2dr gt trn) or (latchr gt trn)
  if early or late
    echo "error: a phase edge of cycle $k is missing or outside its half cycle"
    quit 1
  end

  * non-overlap and bottom-plate order
  let value = (ph1r - ph2df) * 1e9
  if value lt nonoverlap_ph2d_ph1_ns
    let nonoverlap_ph2d_ph1_ns = value
  end
  let value = (ph2r - ph1df) * 1e9
  if value lt nonoverlap_ph1d_ph2_ns
    let nonoverlap_ph1d_ph2_ns = value
  end
  let value = (ph1df - ph1f) * 1e9
  if value lt ph1d_lag_ns
    let ph1d_lag_ns = value
  end
  let value = (ph2df - ph2f) * 1e9
  if value lt ph2d_lag_ns
    let ph2d_lag_ns = value
  end

  * decision, from cycle 1 on, since the first may leave Q where power-up put it
  if $k gt 0
    let qv = -1
    meas tran qv when v(q)=$th cross=1 td=$&latchr
    if (qv lt latchr) or (qv gt trn)
      echo "error: Q did not change in cycle $k"
      quit 1
    end
    let value = (qv - latchr) * 1e9
    if value gt latch_to_q_ns
      let latch_to_q_ns = value
    end
    let value = (ph2r - qv) * 1e9
    if value lt q_to_ph2_ns
      let q_to_ph2_ns = value
    end
    let value = (ph2dr - qv) * 1e9
    if value lt q_to_ph2d_ns
      let q_to_ph2d_ns = value
    end
  end

  * reset cycles: RST over the whole PH1, and gone before the next PH1
  if ($k eq 2) or ($k eq 4) or ($k eq 6) or ($k eq 8)
    let rstr = -1
    let rstf = -1
    let ph1rn = -1
    meas tran rstr when v(rst)=$th rise=1 td=$&tr
    meas tran rstf when v(rst)=$th fall=1 td=$&tr
    meas tran ph1rn when v(ph1)=$th rise=1 td=$&trn
    if (rstr lt tr) or (rstr gt tf) or (rstf lt trn) or (ph1rn lt trn)
      echo "error: RST edges of reset cycle $k not found"
      quit 1
    end
    let value = (ph1r - rstr) * 1e9
    if value lt rst_lead_ns
      let rst_lead_ns = value
    end
    let value = (rstf - ph1f) * 1e6
    if value lt rst_hold_us
      let rst_hold_us = value
    end
    let value = (ph1rn - rstf) * 1e9
    if value lt rst_clear_ns
      let rst_clear_ns = value
    end
  end

  * enable window in the modes that use both buffers
  if ($k lt 4) or ($k eq 8)
    let encr = -1
    let encf = -1
    let enfr = -1
    meas tran encr when v(enc)=$th rise=1 td=$&tr
    meas tran encf when v(enc)=$th fall=1 td=$&tr
    meas tran enfr when v(enf)=$th rise=1 td=$&tr
    if (encr lt tr) or (encf lt encr) or (enfr lt tr) or (encf gt tf) or (enfr gt tf)
      echo "error: ENC or ENF edges of cycle $k not found"
      quit 1
    end
    let value = (encf - ph1dr) * 1e6
    if value lt enc_end_min_us
      let enc_end_min_us = value
    end
    if value gt enc_end_max_us
      let enc_end_max_us = value
    end
    let value = (enfr - ph1dr) * 1e6
    if value lt enf_start_min_us
      let enf_start_min_us = value
    end
    if value gt enf_start_max_us
      let enf_start_max_us = value
    end
  end

  * enables closed within PH1D, and SEL while PH1D is high
  let encc = -1
  let enfc = -1
  let selmin = -1
  let selmax = -1
  meas tran encc integ encw from=$&tr to=$&trn
  meas tran enfc integ enfw from=$&tr to=$&trn
  meas tran selmin min v(sel) from=$&ph1dr to=$&ph1df
  meas tran selmax max v(sel) from=$&ph1dr to=$&ph1df
  if (encc lt 0) or (enfc lt 0) or (selmin lt 0) or (selmax lt 0)
    echo "error: enable or SEL measures of cycle $k failed"
    quit 1
  end
  if ($k lt 2) or ($k eq 8)
    if encc * 1e6 lt enc_closed_00_us
      let enc_closed_00_us = encc * 1e6
    end
    if enfc * 1e6 lt enf_closed_00_us
      let enf_closed_00_us = enfc * 1e6
    end
  end
  if ($k eq 2) or ($k eq 3)
    if encc * 1e6 lt enc_closed_01_us
      let enc_closed_01_us = encc * 1e6
    end
    if enfc * 1e6 lt enf_closed_01_us
      let enf_closed_01_us = enfc * 1e6
    end
    if selmax gt sel_low_max_v
      let sel_low_max_v = selmax
    end
  else
    if selmin lt sel_high_min_v
      let sel_high_min_v = selmin
    end
  end
  if ($k eq 4) or ($k eq 5)
    if encc * 1e6 lt enc_closed_10_us
      let enc_closed_10_us = encc * 1e6
    end
    if enfc * 1e9 gt enf_closed_10_ns
      let enf_closed_10_ns = enfc * 1e9
    end
  end
  if ($k eq 6) or ($k eq 7)
    if encc * 1e9 gt enc_closed_11_ns
      let enc_closed_11_ns = encc * 1e9
    end
    if enfc * 1e6 lt enf_closed_11_us
      let enf_closed_11_us = enfc * 1e6
    end
  end

  * chopper edges of cycles 4 and 8, between the PH1D fall and the next PH1D rise
  if ($k eq 4) or ($k eq 8)
    let ph1drn = -1
    let chx = -1
    let chbx = -1
    meas tran ph1drn when v(ph1d)=$th rise=1 td=$&trn
    meas tran chx when v(ch)=$th cross=1 td=$&tf
    meas tran chbx when v(chb)=$th cross=1 td=$&tf
    if (ph1drn lt trn) or (chx lt tf) or (chbx lt tf) or (chx gt trn) or (chbx gt trn)
      echo "error: CH or CHB did not change in cycle $k"
      quit 1
    end
    foreach edge chx chbx
      let value = ($edge - ph1df) * 1e9
      if value lt ch_after_ph1d_ns
        let ch_after_ph1d_ns = value
      end
      let value = (ph1drn - $edge) * 1e6
      if value lt ch_before_ph1d_us
        let ch_before_ph1d_us = value
      end
    end
  end
end

* CH and CHB edges after cycle 0, which must be the four of cycles 4 and 8
let start = -1
let stop = -1
meas tran start when v(CLK)=$thl rise=2
meas tran stop when v(CLK)=$thl fall=2
if (start lt 0) or (stop lt start)
  echo "error: CLK edge 1 not found"
  quit 1
end
let points = length(time)
let chlevel = (v(ch) gt th_level) + 2 * (v(chb) gt th_level)
let before = chlevel[0,points - 2]
let after = chlevel[1,points - 1]
let window = time[1,points - 1] gt start
let ch_changes = mean((before ne after) * window) * (points - 1)

* level_up on CLK at edge 1, 10 to 90 % of VDDA and delay from VDDD/2 to VDDA/2
let lur = -1
let luf = -1
let lur10 = -1
let lur90 = -1
let luf90 = -1
let luf10 = -1
meas tran lur when v(clk_hv)=$th rise=1 td=$&start
meas tran luf when v(clk_hv)=$th fall=1 td=$&stop
meas tran lur10 when v(clk_hv)=$th10 rise=1 td=$&start
meas tran lur90 when v(clk_hv)=$th90 rise=1 td=$&start
meas tran luf90 when v(clk_hv)=$th90 fall=1 td=$&stop
meas tran luf10 when v(clk_hv)=$th10 fall=1 td=$&stop
let found = (lur gt start) and (luf gt stop) and (lur10 gt start) and (lur90 gt lur10)
if (found eq 0) or (luf90 lt stop) or (luf10 lt luf90) or (luf gt stop + 1u) or (lur gt stop)
  echo "error: level_up edges on CLK not found"
  quit 1
end
let level_up_rise_ns = (lur90 - lur10) * 1e9
let level_up_fall_ns = (luf10 - luf90) * 1e9
let level_up_delay_ns = (lur - start) * 1e9
if (luf - stop) gt (lur - start)
  let level_up_delay_ns = (luf - stop) * 1e9
end

echo "nonoverlap_ph2d_ph1_ns = $&nonoverlap_ph2d_ph1_ns"
echo "nonoverlap_ph1d_ph2_ns = $&nonoverlap_ph1d_ph2_ns"
echo "ph1d_lag_ns = $&ph1d_lag_ns"
echo "ph2d_lag_ns = $&ph2d_lag_ns"
echo "latch_to_q_ns = $&latch_to_q_ns"
echo "q_to_ph2_ns = $&q_to_ph2_ns"
echo "q_to_ph2d_ns = $&q_to_ph2d_ns"
echo "rst_lead_ns = $&rst_lead_ns"
echo "rst_hold_us = $&rst_hold_us"
echo "rst_clear_ns = $&rst_clear_ns"
echo "ch_after_ph1d_ns = $&ch_after_ph1d_ns"
echo "ch_before_ph1d_us = $&ch_before_ph1d_us"
echo "ch_changes = $&ch_changes"
echo "enc_end_min_us = $&enc_end_min_us"
echo "enc_end_max_us = $&enc_end_max_us"
echo "enf_start_min_us = $&enf_start_min_us"
echo "enf_start_max_us = $&enf_start_max_us"
echo "enc_closed_00_us = $&enc_closed_00_us"
echo "enf_closed_00_us = $&enf_closed_00_us"
echo "enc_closed_01_us = $&enc_closed_01_us"
echo "enf_closed_01_us = $&enf_closed_01_us"
echo "enc_closed_10_us = $&enc_closed_10_us"
echo "enf_closed_10_ns = $&enf_closed_10_ns"
echo "enc_closed_11_ns = $&enc_closed_11_ns"
echo "enf_closed_11_us = $&enf_closed_11_us"
echo "sel_high_min_v = $&sel_high_min_v"
echo "sel_low_max_v = $&sel_low_max_v"
echo "level_up_rise_ns = $&level_up_rise_ns"
echo "level_up_fall_ns = $&level_up_fall_ns"
echo "level_up_delay_ns = $&level_up_delay_ns"
rusage traniter trantime
.endc
.end
