* one input leg: short mux, coarse and fine buffers, enable switches to SAMP
.subckt input_leg VDDA VSS IBC IBF IN VCM SAMP ENC ENCB ENF ENFB SEL SELB CH CHB

* short mux
xsel IN bufin SEL SELB VDDA VSS switch_tg
xshort VCM bufin SELB SEL VDDA VSS switch_tg

* buffers in unity gain
xcoarse VDDA VSS IBC bufin coarse coarse buffer_coarse
xfine VDDA VSS IBF bufin fine fine CH CHB buffer_fine

* enable switches
xenc coarse SAMP ENC ENCB VDDA VSS switch_tg
xenf fine SAMP ENF ENFB VDDA VSS switch_tg

* wire loads
* the buffer input net runs to both pairs and the mux, about 100 um
xwin bufin VSS cparasitic c=20f
xwcoarse coarse VSS cparasitic c=10f
xwfine fine VSS cparasitic c=10f
xwsamp SAMP VSS cparasitic c=30f
.ends input_leg
