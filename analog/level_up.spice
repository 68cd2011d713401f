* 1.2 V logic up to VDDA
.subckt level_up VDDA VDDD VSS IN OUT OUTB

* input inverter on VDDD
* 1u/0.45u and 2u/0.4u: drives only the gate of xnb
xni inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u
xpi inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u

* pull-downs
* 6u/0.45u: at 1.08 V gate drive they must still sink over three times the cross-coupled pmos current
xna nodeb IN VSS VSS sg13_hv_nmos w=6u l=0.45u
xnb node inb VSS VSS sg13_hv_nmos w=6u l=0.45u

* cross-coupled pull-ups
* 0.5u/3u: weak on purpose, so the pull-down wins at ss, -20 C, VDDA 3.6 V, VDDD 1.08 V
xpa nodeb node VDDA VDDA sg13_hv_pmos w=0.5u l=3u
xpb node nodeb VDDA VDDA sg13_hv_pmos w=0.5u l=3u

* output inverters
* 2u/0.45u and 4u/0.4u: a few ns into the clock_gen and buffer_timing inputs
xno OUT nodeb VSS VSS sg13_hv_nmos w=2u l=0.45u
xpo OUT nodeb VDDA VDDA sg13_hv_pmos w=4u l=0.4u
xnob OUTB node VSS VSS sg13_hv_nmos w=2u l=0.45u
xpob OUTB node VDDA VDDA sg13_hv_pmos w=4u l=0.4u
.ends level_up
