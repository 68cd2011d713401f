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

bitsill
-------

Level shifters fighting their own inputs
   The first whole-channel run drew 2.7 mA at tt during the warm-up, 1.86 mA of it in level_up. The VDDA-level nets
   inside bitsill were named clk, chop, short, callow and fallow, and SPICE node names ignore case, so each
   level_up output was tied to its own 1.2 V input port. The internal nets now carry an _hv suffix, and the same
   run draws 746 uA.

No operating point for the whole channel
   ngspice found no DC solution for the whole channel at full supply (gmin and source stepping failed, then the
   transient operating point), even with .ic on the CMFB nodes and the comparator latch. The hv latches in the
   comparator and clock_gen have more than one stable state. The bench now ramps VDDA, VDDD and VREF from zero in
   2 us, which is also the power-up that the 32-cycle warm-up is there for.

Cost of a cycle (open)
   A whole-channel cycle takes 34 s on one core at tt and over 47 s at slow, against 4 to 5 s in the plan, so a
   164-cycle run of one OSR-128 frame needs 93 minutes at tt and over two hours at slow. About 2,400 time points a
   cycle fall on the clock edges (900 in the 80 ns after CLK rises, 1,100 after it falls), and ngspice lowers trtol
   to 1 whenever XSPICE devices are present, which doubles them. The whole-channel rows (conversion,
   model_agreement, supply_current, test_modes) stay pending without a figure. The attempts so far:

   1. xtrtol = 3 cut the cost to about 28 s a cycle at tt, but a CI run stopped with "timestep too small" at
      73 us (slow, at the ENF edge), 248 us (fast, and every test mode at tt) and 272 us (tt).
   2. xtrtol = 7, reltol = 2e-4, rshunt = 1e12 and itl4 = 100, each with xtrtol = 3, stopped the same way at the
      ENF or ENC edge or during the supply ramp, in runs of up to 300 us.
   3. The default trtol passes the ENF edges at slow, but stopped at 248 us at tt and fast as well, on a clock
      edge. With the bench clock started 1.234 ns late, the same run at tt (tm = 1) passed 248 us and stopped at
      272.001 us, the edge that starts frame 0. In the CI run of commit 39bd69d the runs stopped at 248.001 us (fast),
      272.001 us (all three test modes) and 288.001 us (tt), and the run at slow reached its 30 minutes. The cause
      of these stops on clock edges is not found yet. Giving the 100 nF on VREF a 10 mohm series resistance, or
      replacing it by 1 nF, did not help (stops at 272.001 and 248.001 us in runs outside CI).

   The cost itself has to come down in the cells (fewer clock-edge events in clock_gen and buffer_timing) or in
   the simulation set-up before these rows can be met in CI.

input buffers
-------------

Systematic fine buffer offset
   fine_offset read -77 uV with the choppers running and no mismatch. The cascode drains of the two sides sat at
   different voltages, and the output conductance of the sinks turned that into an error outside the choppers.
   A copy of the floating class-AB pair on the diode side of the folded cascode balances them, and the figure fell
   to about 3 uV.

Fine buffer noise
   fine_noise read 30 nV/rtHz, dominated by the flicker noise of the pair and the sinks. The pair grew to 160u/2u,
   the sinks to 90u/12u and the tail to 40 uA. The stretch row is still missed at fast (22.35 nV/rtHz).

Phase margin of 46 degrees
   Plain Miller compensation gave a right-half-plane zero. The compensation capacitors now return to the cascode
   sources.

Cascodes in triode at ff with a 0.5 V input
   The output devices had too little gate drive. They were made 1 um long and the PMOS cascode bias was moved.

Gain margin of 1.6 dB unloaded at fast
   Feedforward through the compensation capacitors peaked the loop near 70 MHz, and a loop break in voltage alone
   did not show it. The cascode branches were raised to 10 uA and the loop benches inject both voltage and current.
   The margin is now about 6 dB.

Coarse buffer phase margin of 45.6 degrees
   After the triode fix the coarse buffer took the same cascode-source compensation as the fine buffer.

Settling error quantised to 1.5 uV
   A .meas result keeps seven digits. The settle bench measures SAMP as its distance from the final value instead.

Buffer current over plan
   The buffers drew 123 uA (fine) and 96 uA (coarse) because the bias branches were generous. They were cut to 2.5
   to 5 uA each, for 105 and 79 uA.

modulator core
--------------

Cascode bias diodes far off
   Guessed weak diodes gave 1.72 V (NMOS 1u/6u) and 2.4 V (PMOS 1u/4u). Sizes from a sweep (1u/2u and 2u/2u) fixed
   them.

OTA gain of 69.6 dB
   The NMOS side limited the output resistance. Sinks 4 um long and 20u/2u cascodes give 77 to 80 dB.

ota_gain bench without an operating point
   A bisection on the CMFB node hit a six-digit rounding limit, and a failed operating point fell into a transient
   one. The bench now closes the CMFB node through large dividers and a leakage trim, and exits with an error rather
   than print a default.

Comparator stuck on its last decision
   The NAND latch loaded the two latch nodes unequally, by state. Equal buffer inverters and a NOR latch fixed it.

logic
-----

clock_gen without an operating point
   A static flip-flop stage added a bistable loop that ngspice could not solve. The chopper flip-flop's master stage
   is dynamic (it holds for 4 us at most), and the benches ramp the supplies from zero.

One-shots 11 % short
   The ENC and ENF windows ended at 1.34 and 0.91 us. The ramp capacitor units grew from 10.2 to 10.9 um.

Icarus and the gate netlist
   Icarus cannot read the cells' specify blocks, so the gate-level run of the directed test uses -gno-specify.
