Bitsill converter channel
=========================

Bitsill is one converter channel of a multiplexed biosensor front end. It takes a differential electrode signal
of ±1.0 V about a 1.0 V common mode and delivers a signed 16-bit word for every frame of an incremental
second-order delta-sigma modulator. At a 125 kHz clock and OSR 512 it gives 244.1 conversions per second, and at
OSR 128 (for a fast test flow) 976.6 per second. Each input leg has a coarse buffer, which pre-charges the sampling
capacitor, and a fine buffer chopped at one eighth of the clock, which finishes settling, so an electrode can be
switched in at every frame without an external driver.

The analog core is built in IHP SG13G2 sg13_hv devices on a 3.0 to 3.6 V supply, for -20 to 85 C. The modulator is
a cascade of integrators with feedback, with a1 = b1 = 0.1125, a2 = 0.18 and c1 = 0.45 set by cap_cmim unit
counts (9, 80, 45, 18 and 100 units). Both integrators use a fully differential folded-cascode OTA with
switched-capacitor common-mode feedback, and the comparator is a preamplifier, a dynamic latch and an SR latch. A
constant-gm bias with start-up feeds every block. The controller bitsill_ctrl is synthesised into sg13g2_stdcell
on the 1.2 V logic supply and meets the core through level shifters.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - Analog supply VDDA
     - 3.0 to 3.6 V
     -
   * - Logic supply VDDD
     - 1.08 to 1.32 V
     - controller and level shifters
   * - Temperature
     - -20 to 85 C
     -
   * - Reference VREF
     - 1.0 V
     - DAC high level and input common mode, from the bench; the benches feed it through 1 ohm with 100 nF
   * - Clock CLK
     - 125 kHz
     - from the bench, 50 ohm and 5 ns edges in the benches
   * - Input range
     - ±1.0 V differential
     - each leg 0.5 to 1.5 V; linear to ±0.95 V (see Output coding)
   * - Source impedance
     - 5 kohm and 5 pF a leg
     - the electrode model of every bench

Pins
----

The analog top ``bitsill`` (analog/bitsill.spice) has these pins.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDDA, VSS
     - supply
     - analog supply and ground
   * - VDDD
     - supply
     - logic supply of the level shifters
   * - VREF
     - in
     - 1.0 V reference
   * - INP, INN
     - in
     - electrode inputs
   * - CLK
     - in
     - 125 kHz clock at VDDD levels
   * - CHOP, RSTI, SHORT, CALLOW, FALLOW
     - in
     - controller outputs at VDDD levels (see the controller's ports)
   * - BS
     - out
     - comparator bit at VDDD levels

The controller ``bitsill_ctrl`` (rtl/bitsill_ctrl.sv) has these ports.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 125 kHz modulator clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - osr
     - in
     - 1 selects OSR 512, 0 selects OSR 128, sampled at each frame start
   * - tm[1:0]
     - in
     - test mode, sampled at each frame start (see Modes)
   * - bs
     - in
     - comparator bit
   * - rsti
     - out
     - integrator reset, high through the warm-up and in the first cycle of every frame
   * - chop
     - out
     - chopper request at CLK/8, aligned to the frame
   * - short, callow, fallow
     - out
     - input mux and buffer enables of the running frame's mode
   * - eof
     - out
     - high in the last cycle before each frame
   * - dout[15:0]
     - out
     - signed word of the last frame
   * - dtm[1:0], dosr
     - out
     - the mode and OSR of the frame that made dout
   * - drdy
     - out
     - high for one cycle when a new word is out
   * - ovr
     - out
     - the frame overloaded or its word saturated

Timing
------

Each clock cycle is one modulator step. PH1 (CLK high) samples the buffered input on C1 and the first integrator's
output on C3, and the comparator decides at its end. PH2 (CLK low) integrates both stages, with the DAC taking C1
and C4 to VREF or VSS. clock_gen derives the non-overlapping phases and their delayed copies PH1D and PH2D for
bottom-plate sampling, and buffer_timing opens the coarse buffer's switch (ENC) at the start of PH1D and hands over
to the fine buffer (ENF) about 1 us later.

.. list-table::
   :header-rows: 1
   :widths: 52 16 10 11 11

   * - Interval (bench phases)
     - Bound
     - tt
     - slow
     - fast
   * - non-overlap, PH2D falling to PH1 rising
     - 10 to 40 ns
     - 16.2 ns
     - 15.6 ns
     - 17.8 ns
   * - PH1D falling after PH1
     - at least 5 ns
     - 13.5 ns
     - 12.9 ns
     - 14.8 ns
   * - LATCH rising to the comparator's output
     - at most 10 ns
     - 1.71 ns
     - 1.82 ns
     - 1.60 ns
   * - ENC end after PH1D rising
     - 1.0 to 2.0 us
     - 1.49 us
     - 1.60 us
     - 1.30 us
   * - ENF start after PH1D rising
     - 0.7 to 1.4 us
     - 1.01 us
     - 1.08 us
     - 0.88 us
   * - ENF closed within PH1D, normal mode
     - at least 2.5 us
     - 2.96 us
     - 2.89 us
     - 3.09 us

A frame is exactly M cycles (M = 512 or 128). The integrating capacitors are shorted in PH1 of a frame's first
cycle, so every frame starts from zero and is independent of the one before. The comparator's bit of cycle n is
registered at the clock edge that starts cycle n+1, so a frame's last bit is counted at the first edge of the next
frame, and the word is registered one cycle later with drdy high for that cycle. eof is high in the last cycle of a
frame, and the hub must switch electrodes on the clock edge that ends it, so that the new electrode is sampled from
the frame's first PH1. TM and OSR take effect at the next frame start, and dtm and dosr name the settings of the
frame whose word is on dout.

Power-up
--------

After rst_n is released the controller holds rsti high for a warm-up of 32 cycles (256 us at 125 kHz), in which
the bias and the common-mode feedback settle, and then starts the first frame. The first word therefore appears
(32 + M + 1) cycles after the first clock edge that follows the release: 1288 us at OSR 128 and 4360 us at OSR 512.
The bias generator starts within 0.042 us of its supply at every corner (bias_start). The integrators' output
common modes come up 280 to 540 mV from their settled values and the switched-capacitor common-mode feedback
removes a third of the error each cycle (doc/failures.rst, warm-up from power-up). In power-up runs with no
initial condition and a 16-cycle warm-up at +0.75 V and -0.9 V (``make warmup``), frame 0 gave the same word as
frame 1 at tt, slow and fast and at cold_high with +0.75 V, but read 8 codes (0.24 mV) off at cold_high with
-0.9 V. After 32 cycles frame 0 read frame 1's word there. The eight runs have not been repeated with 32 cycles.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - tm
     - Mode
     - Sampling capacitor fed by
   * - 00
     - normal
     - the coarse buffer, then the fine buffer, from INP and INN
   * - 01
     - shorted
     - both legs at VREF, then the same buffers; the word is the channel's own offset
   * - 10
     - coarse only
     - the coarse buffer for all of PH1
   * - 11
     - fine only
     - the fine buffer for all of PH1

A dead coarse path shows up as a wrong word in mode 10 alone. A dead fine path shows up as one in mode 11, and a
dead fine buffer makes normal mode read wrong too, because the fine buffer finishes every sample there, while mode
10 still reads right (doc/test_modes.rst).

Output coding
-------------

The controller counts the bits y = ±1 into acc1 (the sum of y) and acc2 (the sum of acc1 before each step), 18
bits each. The frame's estimate of the input over VREF is (acc2 + 32/9 acc1) / (M(M-1)/2), and dout is that
estimate times 2^15, rounded and saturated to 16 bits, so one full scale serves both OSR settings. +0.75 V reads
24576, and one code is 30.5 uV. ovr is set with drdy when abs(acc1) exceeds 0.95 M or the word saturated.

The loop overloads in the top few percent of full scale. The ideal conversion stays below 0.04 mV of error at OSR
512 and 2.0 mV at OSR 128 up to 0.95 V, and frames at 0.97 V and beyond are flagged by ovr. The linear range is
therefore ±0.95 V. Within ±0.9 V the ideal conversion resolves 12,902 levels at OSR 512 and 956 at OSR 128
(model_levels).

.. image:: dc_error.png
   :alt: DC error of the ideal incremental conversion at OSR 512 and 128

Results
-------

Every figure below is the worst over its runs and names its source: the Python model (with its parameters from
block runs at the same corner), the schematic, the extracted layout of the fine buffer, or the transistors of the
whole channel. The figures are those of the CI run of commit 2dbf711 (``signoff run signoff/bitsill.toml`` in
.ci/run on a clean clone, 2026-12-24), and the last column names the bench that made each.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 32

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source and run
   * - Fine buffer residual offset, 16 seeds, choppers running
     - at most 100 uV
     - 10.8 uV
     - 11.0 uV
     - 15.4 uV
     - extracted, fine_offset
   * - Converter offset, shorted inputs, OSR 512, 30 seeds
     - at most 3 mV
     - 1.74 mV
     -
     -
     - model from block mismatch, model_offset (sample 13 worst)
   * - Settling error after a 1.0 V step
     - at most 50 uV
     - 6.0e-4 uV
     - 0.020 uV
     - 9e-6 uV
     - extracted, settle
   * - OSR-128 conversion of +0.75 V against its input
     - at most 14.6 mV
     - 0.03 mV
     - 0.03 mV
     - 0.03 mV
     - transistors, conv128
   * - The same conversion against the model
     - at most 9.7 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
     - transistors and model, conv128
   * - Test-mode conversions, worst of tm = 1, 2, 3
     - at most 14.6 mV
     - 0.03 mV
     -
     -
     - transistors, modes128
   * - Integrator OTA DC gain
     - at least 66 dB
     - 89.5 dB
     - 88.9 dB
     - 89.6 dB
     - schematic, ota_gain
   * - Total supply current
     - at most 1100 uA at tt
     - 746.5 uA
     - 637.1 uA
     - 921.9 uA
     - transistors, controller estimated, conv128
   * - SNDR, -1 dBFS tone at 99.9 Hz, 1024 OSR-512 conversions
     - at least 72 dB at slow
     - 84.7 dB
     - 85.5 dB
     - 74.8 dB (understated, see the text)
     - model, model_sndr
   * - Fine buffer noise at the chopping frequency (stretch, 20 nV/rtHz)
     -
     - 19.5
     - 17.7
     - 21.5
     - extracted, .noise estimate, fine_noise
   * - Coarse, fine, OTA and CMFB phase margin
     - at least 45 deg
     - 63.1 deg
     - 64.8 deg
     - 60.4 deg
     - schematic and extracted, the worst of four loops
   * - Bias start-up, 1 us and 1 ms ramps
     - at most 20 us
     - 0.039 us
     - 0.042 us
     - 0.031 us
     - schematic, bias_start
   * - NTF denominator and STF numerator error
     - at most 0.005 and 0.003
     - 0.00086, 0.0018
     -
     -
     - model, model_ntf (k = 4.310)
   * - Resolved levels, OSR 512 and 128
     - at least 6623 and 411
     - 12,902 and 956
     -
     -
     - model, model_levels
   * - In-band noise of the ideal loop against the NTF prediction
     - -3 to 3 dB
     - -6.89 dB (missed)
     -
     -
     - model, model_noise
   * - Controller against the model, words compared
     - 0 failures, at least 200
     - 0, 217
     -
     -
     - RTL in Verilator, rtl_bench
   * - Controller outputs unknown after reset, bits checked
     - 0, at least 20
     - 0, 27
     -
     -
     - RTL in Icarus, rtl_reset
   * - Routed controller: violations, slow and fast slack
     - 0, at least 0 ns
     - 0, 1.653 ns, 0.114 ns
     -
     -
     - stock OpenROAD flow, 5 % derate, flow

The SNDR of the model counts kT/C of C1, C3 and C4, the fine buffer's noise from .noise at the chopping
frequency, and int1's OTA noise from .noise of ota_fd with bias_gen's bias, each as an estimate, with the OTA's
gain and the input leg's settling residue at the corner. Its noise at slow is 27.9 uV rms in the words against a
tone of 523 mV rms. At fast the estimate books the leakage current noise at int1's summing nodes, which its
.noise run integrates on C2 with no reset, as OTA input noise, so it understates the SNDR there.

The supply current is 745.0 uA from VDDA at tt, 0.005 uA from VDDD for the level shifters and 1.45 uA for the
controller, an estimate from OpenSTA on its synthesised netlist at the activity of a gate-level frame.

.. image:: spectrum.png
   :alt: Output spectrum of the model at the slow corner

.. image:: settling.png
   :alt: Sampling node after a 1.0 V step at tt

The settling plot shows the sampling node's distance from 1.5 V after a step from 0.5 V, with the static offset
and chopper ripple in it. The settle row removes both with a reference run, whose input sits at 1.5 V throughout.

Known limits
------------

- The in-band noise row is missed. The one-bit quantizer's error is far from white within the band, 6.65 dB below
  the 1/3 of power that the row's prediction assumes, and three checks of the measurement read -6.63 to -7.32 dB
  (doc/failures.rst).
- int1's OTA is not chopped, so its offset reaches the converter unreduced. Chopping the first integrator and a
  digital offset store are later work.
- At the crossings of passives against transistors (ss with bcs passives, ff with wcs) the enable window leaves
  its bounds, though settling still meets its row there (doc/crossings.rst).

Drawn core
----------

.. image:: buffer_fine_layout.png
   :alt: Layout of the fine buffer

The fine buffer is the drawn block, 184 by 194 um, with a common-centroid input pair and choppers mirrored about
the pair's axis. It is clean in the kit's DRC deck, matches its schematic in LVS, and every bench that holds it
simulates the extracted netlist.

The plots are made by ``make plots`` (doc/plots.py) from the model and from ``signoff sim`` runs of settle at tt
and model_sndr at slow, and the layout picture by ``make layout-plot``. The plots here were made by doc/plots.py on
2026-12-24 with the circuits and model of commit 2dbf711, and the SNDR in the spectrum's title is that run's.
