.subckt modulator VDDA VSS IB1 IB2 IB3 VOCM VREF SAMPP SAMPN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ LATCH RST RSTB Q QB

* integrators
xint1 VDDA VSS IB1 VOCM VREF SAMPP SAMPN DACP DACN V1P V1N PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ RST RSTB integrator stage=1
xint2 VDDA VSS IB2 VOCM VREF V1P V1N DACP DACN V2P V2N PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ RST RSTB integrator stage=2

* quantizer
xcmp VDDA VSS IB3 V2P V2N LATCH Q QB comparator

* dac levels, Q high puts VREF on the positive side so that y = +1 subtracts
xdpr DACP VREF Q QB VDDA VSS switch_tg
xdps DACP VSS QB Q VDDA VSS switch_tg
xdnr DACN VREF QB Q VDDA VSS switch_tg
xdns DACN VSS Q QB VDDA VSS switch_tg

* wires
xwdp DACP VSS cparasitic c=30f
xwdn DACN VSS cparasitic c=30f
xwv1p V1P VSS cparasitic c=20f
xwv1n V1N VSS cparasitic c=20f
xwv2p V2P VSS cparasitic c=20f
xwv2n V2N VSS cparasitic c=20f
.ends modulator
