Design failures
===============

Each entry gives what failed, the run that showed it, its cause and the fix.

bias_gen
--------

Bias current spread over corners
   The first constant-gm core used a 13 kohm rhigh resistor. bias_start gave 5.3 uA at slow and 24 uA at fast for
   10 uA planned, a ratio of 4.5. The cause is the rhigh sheet resistance, which falls by about 20 % from -20 to 85 C
   and by 25 % between its wcs and bcs corners, while the core current goes as 1/R^2. The resistor was replaced by
   rsil in series with rppd, whose positive temperature coefficient offsets the mobility of the pair. bias_start then
   gave 8.8, 10.2 and 12.5 uA at slow, tt and fast.

VOCM far above 1.4 V
   Two stacked 2u/4u diodes gave VOCM = 2.68 V at tt in bias_start, because the hv NMOS needs about 1.3 V of VGS at
   10 uA at that W/L and the upper diode carries body effect. Wider diodes (60u/1u each) give 1.43 V at tt, 1.59 V at
   slow and 1.23 V at fast.
