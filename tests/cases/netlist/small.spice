* the integrator netlist's form with few units: c1 = 2, c2 = 5, c3 = 3, c4 = 2, c5 = 7 per side
.subckt int1_net VOCM INP INN SUMP SUMN OUTP OUTN
xc1p1 TOPP BOTP cap_cmim w=6.06u l=6.06u
xc1p2 BOTP TOPP cap_cmim l=6.06u w=6.06u
xc1n1 TOPN BOTN cap_cmim
+ w=6.06u l=6.06u
xunit TOPN BOTN cap_cmim w=6.06e-6 l=6.06u $ renamed, still c1
xc2p1 SUMP OUTP cap_cmim w=6.06u l=6.06u m=3
xc2p2 SUMP OUTP cap_cmim w = 6.06u l = 6.06u
xc2p3 SUMP OUTP cap_cmim m=1 w=6.06u l=6.06u
* xc2p4 SUMP OUTP cap_cmim w=6.06u l=6.06u
xc2n1 SUMN OUTN cap_cmim w=6.06u l=6.06u m=5
xpc1p BOTP VSS cparasitic c=25f
.ends int1_net

.subckt integrator VOCM INP INN OUTP OUTN stage=1
xota SUMN SUMP OUTP OUTN ota_fd
.if (stage == 1)
xnet VOCM INP INN SUMP SUMN OUTP OUTN int1_net
.else
xc3p1 TOPP BOT3P cap_cmim w=2.58u l=2.58u m=3
XC3N1 topn bot3n CAP_CMIM W=2.58U L=2.58U M=3
xc4p1 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4p2 TOPP BOT4P cap_cmim w=2.58u l=2.58u
xc4n1 TOPN BOT4N cap_cmim w=2.58u l=2.58u m=2
xc5p1 SUMP OUTP cap_cmim w=2.58u l=2.58u m=7
xc5n1 SUMN OUTN cap_cmim
+ w=2.58u
+ l=2.58u
+ m=7
.endif
.ends integrator
