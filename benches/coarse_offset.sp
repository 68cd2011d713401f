coarse buffer input-referred offset, unity gain, fed from bias_gen

* the unused bias outputs see the reference diode of a block, as in the channel
.subckt ibload VDDA IB
xd IB IB VDDA VDDA sg13_hv_pmos w=10u l=2u
xw IB 0 cparasitic c=100f
.ends ibload

* supplies and references
vdd VDDA 0 {vdd}
vref vrefs 0 1.0
rref vrefs VREF 1
cref VREF 0 100n
von ons 0 {vdd}
ron ons ON 50
voff offs 0 0
roff offs OFF 50

* bias as in the channel, ib1 to the coarse buffer of the positive leg
xbias VDDA 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vocm bias_gen
xwib ib1 0 cparasitic c=100f
xl2 VDDA ib2 ibload
xl3 VDDA ib3 ibload
xl4 VDDA ib4 ibload
xl5 VDDA ib5 ibload
xl6 VDDA ib6 ibload
xl7 VDDA ib7 ibload
xl8 VDDA ib8 ibload

* input at mid scale through the electrode impedance
vin ins 0 1.0
rin ins IN 5k
cin IN 0 5p

xbuf VDDA 0 ib1 IN OUT OUT buffer_coarse

* sampling load, switch closed
xsw OUT plate ON OFF VDDA 0 switch_tg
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
xcwire OUT 0 cparasitic c=30f
xcright right 0 cparasitic c=20f
xsr right vocm ON OFF VDDA 0 switch_tg

.control
op
let offset = (v(out) - v(in)) * 1000
echo "ib1 $&v(ib1) V, vocm $&v(vocm) V, out $&v(out) V"

* a bias generator left in its zero-current state shows up as a dead vocm
if (v(vocm) < 1.0) or (v(vocm) > 1.8)
  echo "error: bias_gen did not start, vocm $&v(vocm)"
  quit 1
end
echo "offset_mv = $&offset"
.endc
.end
