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

Whole-channel runs stopping on clock edges
   Every whole-channel run stopped with "timestep too small ... cause unrecorded" on a CLK rising edge between 248
   and 288 us (tt, fast and all three test modes, in the CI runs of commits 39bd69d and e292d1e). The cause is the
   bench clock, not a cell. The pulse source wraps its period as time - PER * floor(time / PER), and where the
   accepted time lands one ulp below n * PER + TD, floor() returns n - 1 and the source asks for a breakpoint that
   the breakpoint table drops as equal to the present time. Replaying that arithmetic for the 8 us clock marks no
   edge below 244 us and then the rising edges at 248, 272, 288, 312 us and on, which are the edges where the runs
   stopped, with or without the 1.234 ns delay. The whole-channel clock is now a PWL that lists every corner of
   every period up to the run's stop time (benches/whole.py), and tests/test_clock.py checks its edges. The same
   replay marks no edge in the 192 us of fine_offset (64 us period), and settle ends at 8.1 us. The hand-run design
   decks benches/ctrl_cosim.sp (360 us) and benches/modulator_dc.sp (512 us) used 8 us pulse sources past 244 us,
   so they now include PWL sources that benches/pulses.py writes with every corner listed. A short deck of those
   sources alone gave the same edges as the pulses they replace (CLK's 45th rise at 352 us, LATCH's 64th at 508 us).
   The two decks themselves were not run again, and no signoff bench or test runs them.

Cost of a cycle
   A whole-channel cycle took 34 s on one core at tt and over 47 s at slow, against 4 to 5 s in the plan. Each
   switching event costs 70 to 125 accepted points at steps of 1 to 10 ps, whatever its edge rate, and ngspice
   lowers trtol to 1 whenever XSPICE devices are present. Time points in one cycle at tt (7-cycle runs outside CI,
   8 us from 40 us): 1,984 with a 20 ns maximum step and trtol 3, of which about 620 follow the CLK rise, 770 follow
   the CLK fall, 230 fall on the ENF and ENC edges of buffer_timing and 400 are the 20 ns steps of the quiet phases.
   The set-up now used in the whole-channel decks:

   1. KLU (``.option klu``), because the Sparse ordering made 23,515 fill-ins at slow against 4,171 at tt.
   2. ``set xtrtol=3`` from 30 us, in the quiet middle of a PH2, after the supplies and the bias have settled.
   3. A 20 ns maximum step.

   With it, conv128 at tt, slow and fast and modes128 at tm = 1, 2 and 3 each ran its 164 cycles to the word in 62
   to 67 minutes, side by side on 8 cores (signoff sim on commit 6081b2a), about 24 s a cycle.

   Two further attempts, each a 7-cycle run at tt, slow and fast outside CI:

   - trtol 7 with a 200 ns maximum step cut the points after start-up to 1,233 at fast and 1,432 at slow, but at tt
     the run stopped with "timestep too small" at 32.9 us, where the fine ramp of buffer_timing reaches its
     threshold inverter. trtol 7 with the 20 ns step passed 56 us at tt. A reltol of 1e-3 stopped at 16.03 us.
   - Schmitt triggers in place of the ramp threshold inverters of buffer_timing and of the four delay-node
     inverters of clock_gen, with trtol 7, stopped every run, at 32.03, 40.04 and 48.04 us (PH1 rising), 44.02 us
     (PH1D falling) and 49.47 us (ENF), and had more points a cycle (1,518 to 1,807) than the plain inverters.
     The cells were returned to their inverters.
   - trtol 3 with a 200 ns maximum step passed 96 us at tt, slow and fast with 1,573 to 1,651 points a cycle, about
     18 % fewer than with the 20 ns step, but has not run a whole conversion. trtol 5 with the 200 ns step stopped at
     80.9 us at tt ("trouble with node vref", 0.9 us after a CLK rise).

trtol after start-up
   The whole-channel runs raise trtol from the 1 that ngspice forces with XSPICE devices once 30 us have passed.
   A rule decides each setting. Over cycles 4 to 13 at tt, slow and fast (``make solver-window``, the bench
   solver_window) every comparator decision must equal the one at trtol 3, and both integrators must end each
   PH2 within 10 uV of it. Full conv128 runs at every corner and modes128 at tt must then finish and meet their
   rows. Three settings were tried, and none passed, so the runs keep trtol 3.

   1. trtol 7 cut a cycle to 1,584 accepted and 538 rejected points and 7,217 iterations in a 10-cycle window,
      with the same decisions, but full conv128 runs on commit 7f78e1c stopped at 113.638 us at slow ("timestep
      too small ... cause unrecorded") and at 752.03 us at tt ("trouble with node vref"). A copy of commit 1acf850
      with trtol 7 passed 113.6 us at slow, because its pauses every ten cycles move the time points, and then
      stopped at 352.043 us, 43 ns after a CLK rise ("cause unrecorded").
   2. The same copy with ``.option itl4=40`` made exactly the same counts as with the default limit of 10 up to
      160 us, so no time point had needed more than ten iterations, and the run was stopped there.
   3. trtol 5 on commit a47c019 passed the window rule at all three corners: no decision differed, the integrators
      stayed within 4.3 uV at tt and slow and 2.2 uV at fast, and the window cost 11.1 to 11.7 % fewer iterations
      and 12.6 to 13.3 % fewer accepted points. Full runs of the same commit with trtol 5 (signoff sim, conv128 at
      tt, slow and fast and modes128 at tt, side by side) cost about 7,970 iterations, 1,750 accepted and 620
      rejected points a cycle at tt, but conv128 at slow stopped at 641.123 us ("cause unrecorded"), 1.12 us after
      a CLK rise, where the fine ramp of buffer_timing reaches its threshold inverter. The other four runs had
      passed 960 us (conv128 at tt and fast) and 1040 us (modes128) when they were stopped to free the machine.

   Every stop sits where a slow ramp meets a plain inverter's threshold in buffer_timing or clock_gen, or on the
   phase edges that follow, and it moves with the time points. The cure belongs in those cells (clean thresholds
   and fewer switching events), and a higher trtol is to be tried again after it.

Warm-up from power-up
   The whole-channel decks started both CMFB nodes from an .ic of 1.0 V, so no run had shown how long the warm-up
   must be. The .ic is gone, and every run now starts from its supply ramps. A scan of the first 24 cycles at
   +0.75 V with the old 32-cycle warm-up (a scratch command bench outside the project, signoff sim on the tree
   before WARMUP changed) showed where the time goes. The CMFB control nodes come up within 3 mV of their settled
   value in the first cycle at tt, slow, fast and cold_high. The output common modes of both integrators come up
   280 to 540 mV off and then lose about a third of the error each cycle, the share Cs/(Cs + Cc) = 110/330 fF that
   the refresh capacitors pass to the sense capacitors in PH2. The larger of the two errors, against the value at
   192 us, was:

   ========= ========= ========= ========== ==========
   Corner    8 us      64 us     128 us     144 us
   ========= ========= ========= ========== ==========
   tt        482 mV    26.4 mV   0.91 mV    0.37 mV
   slow      495 mV    28.1 mV   1.02 mV    0.43 mV
   fast      542 mV    29.3 mV   1.00 mV    0.41 mV
   cold_high 278 mV    15.6 mV   0.56 mV    0.23 mV
   ========= ========= ========= ========== ==========

   WARMUP was then set to 16 cycles, so that frame 0 starts at 144 us, with both common modes within 0.5 mV of
   their value in reset at every corner. A faster CMFB start (larger refresh capacitors while RSTI is high) would shorten this
   further. It was tried in the trial of reworked cells below, where its loads stopped the phases bench at slow, so
   it is not part of this change.

   ``make warmup`` on commit 644dbdd then ran frames 0 and 1 from power-up at tt, slow, fast and cold_high, at
   +0.75 V and -0.9 V, eight runs side by side (about 140 minutes each). Seven runs gave the same word in both
   frames. cold_high at -0.9 V did not: frame 0 read -29471 and frame 1 read -29463, 8 codes (0.24 mV) apart.
   The common modes are compared with their values at the start of frame 1, which still carry the end of frame
   0's swing. At slow and cold_high they differ by 1.2 to 1.9 mV at the frame start, and at slow the two words
   agree all the same.

   =========== ========= ============ ============ ============================
   Corner      Input     Frame 0 word Frame 1 word Common modes at frame 0 (mV)
   =========== ========= ============ ============ ============================
   tt          +0.75 V   24577        24577        0.28 and 0.30
   tt          -0.9 V    -29471       -29471       0.01 and 0.15
   slow        +0.75 V   24577        24577        1.37 and 1.36
   slow        -0.9 V    -29463       -29463       1.81 and 1.88
   fast        +0.75 V   24577        24577        0.65 and 0.77
   fast        -0.9 V    -29471       -29471       0.51 and 0.62
   cold_high   +0.75 V   24577        24577        1.36 and 1.32
   cold_high   -0.9 V    -29471       -29463       1.46 and 1.24
   =========== ========= ============ ============ ============================

   The two words of the miss are the two that the other corners read at -0.9 V, so the input sits near a boundary
   between them. Frame 1 starts from frame 0's end state and frame 0 from the reset, so a longer warm-up may not
   change frame 1's word. A scratch copy with WARMUP at 32 then ran frame 0 alone at cold_high with -0.9 V (signoff
   sim, 164 cycles). It read -29463, frame 1's word of the 16-cycle run, so 16 cycles were too short there. WARMUP
   is back at 32 cycles, and lengths between 17 and 31 were not tried. The miss stays on signoff/pending until
   make warmup has run whole with the 32-cycle warm-up.

A whole-channel run within 730,000 iterations
   The aim for a conv128 run at tt is 730,000 Newton iterations, half of the 1,457,758 of the CI run of 2dbf711.
   Two attempts have missed it:

   1. The trial of reworked timing cells and a 10-cycle warm-up (below, under switching events a cycle) reached
      1,135,167 in a clean-clone CI run of its own, but stopped conv128 at slow and was not kept.
   2. The 16-cycle warm-up from power-up (warm-up from power-up, above) cut the run to 148 cycles. conv128 at tt
      cost 1,316,167 iterations in the CI run of c0931d5, 8,757 a cycle after 30 us against 8,776 before. It was
      not kept, because 16 cycles left frame 0 8 codes off at cold_high with -0.9 V.

   A cycle's cost is unchanged, and 730,000 iterations over 164 cycles would need about 4,100 a cycle. That needs
   a looser solver setting, which needs threshold stages that the step can follow (where a looser setting stops
   on the cells kept, above).

The lock's out_of_reach records and signoff 1.6c
   The lock now gives inband_noise three out_of_reach records, each a sentence. signoff 1.6c reads each entry as the
   path of a file that holds an attempt's record, so in the CI run of c0931d5 its spec check stopped at inband_noise
   with OSError 36 (file name too long). It had judged 18 rows, all met, and the rows after inband_noise and the
   three planted faults were run but not judged. The lock and the command belong to others, so two 'tool:' rows on
   signoff/pending hold the check's stop and the faults open, and the three attempts stand in this file (in-band
   noise, under model). A lock whose records name files would let signoff judge every row again.

input buffers
-------------

Systematic fine buffer offset
   fine_offset read -77 uV with the choppers running and no mismatch. The cascode drains of the two sides sat at
   different voltages, and the output conductance of the sinks turned that into an error outside the choppers.
   A copy of the floating class-AB pair on the diode side of the folded cascode balances them, and the figure fell
   to about 3 uV.

Fine buffer noise
   fine_noise read 30 nV/rtHz, dominated by the flicker noise of the pair and the sinks. The pair grew to 160u/2u,
   the sinks to 90u/12u and the tail to 40 uA. The stretch row was still missed at fast, with 22.35 nV/rtHz on the
   schematic in the CI run of commit 1fb056b and 21.5 nV/rtHz on the extracted buffer in the CI run of commit
   07a3338.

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

Fine buffer slew read on the supply ramp
   When settle took its phases and enables from clock_gen and buffer_timing, its supplies had to ramp from zero for
   the latches of the hv logic. The first run of that deck (signoff sim signoff/bitsill.toml settle at tt and slow,
   on commit 7f78e1c with the deck changed) printed fine_rise_slew_v_per_us = 0.75 at tt and 0.65 at slow, because
   the fine buffer's output passed 0.8 V at 98 ns, during the ramp, and the measure took that crossing. Starting
   the slew measures at the rise of PH1D gave 5.87 V/us at tt (commit 665c4a4), but at hot_low in ``make crossings``
   on that commit the falling output had already passed 1.2 V at 4.05 us, before PH1D rose at 4.056 us, so
   fall_start failed and signoff marked the settling row not measured there, with error_uv = 2.2e-5 uV printed. The
   slew measures now start at the fall of PH2, which opens the cycle 2 to 3 ns after the CLK edge (phases bench),
   ahead of the input step at 4.02 us. With that, settle at hot_low (signoff sim crossings/crossings.toml settle
   --corner hot_low) met its row at 2.2e-5 uV with a falling slew of 13.5 V/us, and tt printed the same figures as
   before.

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

OTA gain of 61.3 dB at the fast corner
   With bias_gen's own IB and VOCM in ota_gain (12.47 uA and 1.231 V at fast), the gain at 0.6 V per side read
   61.3 dB, and 61.7 dB at ff, 85 C, 3.0 V. VOCM came from two NMOS diodes and fell by 0.36 V from slow to fast,
   so the low output left 0.224 V across the NMOS cascode against a vdsat of 0.243 V. The bench had hidden it with
   an ideal 10 uA and 1.4 V. VOCM is now half of VDDA from two rhigh resistors, which is the middle of the output
   range at every corner, and the NMOS cascode bias is a cascode replica on a device in triode, so the folding
   nodes sit near 1.4 times the sinks' vdsat. ota_gain, fed by bias_gen and measured at five points over
   0.6 V per side, reads 80.5, 79.3 and 81.2 dB at tt, slow and fast (signoff sim), and 76.1 dB at ff, 85 C,
   3.0 V (hand run of the fast deck at 3.0 V).

OTA benches without an operating point under bias_gen
   With VOCM from the divider, the 1e10 ohm CMFB dividers of ota_gain and ota_loop let the operating point fail
   or land on a solution with nodes below ground at slow. A behavioural source now holds the CMFB relation through
   the 1e12 H choke, and nodesets near the working point start every operating point. fine_loop fed by bias_gen
   still failed at slow in the same way on commit 029c2f8, so the buffer benches kept their ideal bias for a while.
   On commit 9e6d98b, with the drawn fine buffer, fine_loop, coarse_loop, settle, fine_offset (16 seeds) and
   fine_noise all found their operating points under bias_gen at tt, slow and fast (signoff sim), and they now take
   IB and VOCM from it.

ota_gain without a figure at ss_bcs
   In make crossings on commit 029c2f8, the nominal ota_gain run at ss_bcs (ss, -20 C, 3.0 V, passives at bcs)
   found its operating point at -0.6 V per side with the OTA's outputs near ground and VOCM at -0.62 V, one of the
   solutions that the bench's ideal closures admit, and printed no gain. It was first read as bias_gen's
   zero-current state, but a probe of the same deck on commit 8f145e1 found bias_gen's gates where they sit in
   the working state. Seeds 1 to 4 at the same corner read 78.2 to 78.7 dB. Nodesets on the bias, cascode and
   CMFB nodes gave 78.5 dB at ss_bcs and the same figures at tt, slow and fast (signoff sim on commit 9e6d98b), but
   in the CI run of commit 11ee415 the planted fault cascode_bias_diode then gave no figure either, its operating
   point at -0.6 V per side landing off its swing at tt, so signoff counted the fault as not caught. Three
   variants of the nodesets (without the cascode guesses, with VBNC only, with VBNX only) and three solver options
   each left one of the two cases without a figure. The bench was returned to its earlier nodesets, which give the
   fault 52.4, 51.6 and 53.4 dB at tt, slow and fast, and the ss_bcs case stands on signoff/pending. On commit
   160e839 the bench reaches every swing by continuation: the operating point at swing 0 starts from fixed
   guesses, each later one (steps of 0.1 V out to -0.6 V, then from swing 0 again out to +0.6 V) from the
   solution of the point before it, through nodesets held in parameters on fourteen nodes (outputs, summing
   nodes, top plates, VOCM, IB, bias_gen's gates, tail, folding nodes, VCMC). A solution whose closures (lfbp,
   lfbn, lcmfb) carry more than 1 nA is refused and the bench exits with an error; valid points carry 0.1 to
   0.3 pA. signoff sim crossings/crossings.toml ota_gain then gave 90.1, 80.3, 87.0 and 89.5 dB at cold_high,
   hot_low, ss_bcs and ff_wcs, signoff sim gave 89.5, 88.9 and 89.6 dB at tt, slow and fast, and the planted
   fault cascode_bias_diode 59.6, 59.5 and 59.4 dB there (all on the resized OTA below).

   In ``make crossings`` on commit 1f6822f the nominal run at ss_bcs read 87.0 dB, but seeds 1 and 4 of the four
   run there stopped at swing -0.6 V, where the step from -0.5 V landed on a point whose closure carried 85 and
   36 uA, which the bench refuses. The seeds' figures there are for information only, and the case stands on
   signoff/pending. Smaller steps near the end of the swing are the next thing to try.

ota_gain without an operating point at slow after the resize
   The first run of the resized OTA (160u/1u pair, 8 um sinks) found no operating point at all at swing 0 at slow
   (gmin stepping, source stepping and the transient fallback all failed), because the bench's fixed guesses
   put the folding nodes at 0.4 V while the 8 um sinks hold them at 0.49 V. A guess of 0.5 V gave 88.9 dB in a
   hand run of the slow deck; the continuation above now carries that guess from swing 0 only.

OTA benches apart from the channel's int1 network
   ota_gain, ota_loop and ota_offset each held their own copy of int1's capacitors and switches (about 178
   cap_cmim lines each), which could drift from analog/integrator.spice, the netlist the model reads. They had
   drifted: the copies lacked the channel's 10 fF top-plate and 30 fF output wires. The network is now the
   subcircuit int1_net in analog/integrator.spice, taken by the integrator and by the three benches (commit
   4a8f2b4). On the unchanged OTA, ota_gain gave 80.541, 79.334 and 81.175 dB at tt, slow and fast on both sides
   of the move, and ota_offset the same figure for each of seeds 1 to 30 (sigma 1.35 mV); ota_loop's margins
   moved by 0.2 deg with the added wires (83.2 to 83.4 deg, common mode 84.7 to 84.8 deg at tt).

ota_offset without an operating point at slow
   ota_offset's nominal run at slow failed an operating point (transient fallback, timestep too small) on commit
   7f78e1c as well as on the resized OTA, so signoff sim reported an error there, while tt, fast and the four
   crossings ran. The log of commit e5b510c places the failure in the third of the four steps that trim the CMFB
   shift, each of which started from nothing. The bench then went on with the previous step's balance and printed
   a figure from the last step. make mismatch and make crossings use tt and the crossings only, so no table lost
   a figure.
   The bench now runs its five operating points (the first, then four trim steps) by continuation as ota_gain
   does. The first starts from fixed guesses and each later one from the solution of the step before, through
   nodesets on the same fourteen nodes. The bench exits with an error and no figure at the first step that has no
   operating point, a closure (lfbp, lfbn, lcmfb) carrying more than 1 nA, or more than 1 uV across a closure.
   The last test is needed because ngspice's transient fallback, forced in a hand run of the slow deck, ended
   with the outputs near 2.7 V and 1.2 V across a closure while the closures carried about 1e-17 A. The
   continuation alone was not enough. In hand runs of signoff's decks, seeds 2 and 4 at tt lost an operating
   point (at the first and the last step), and at slow the output common mode moved from 1.50032 to 1.50025 V
   between two steps at the same shift. Some nodes behind off switches have almost no conductance, most of all
   at -20 C, and a shunt of 1e15 ohm from every node to ground (``.option rshunt``), 1000 times below gmin,
   steadies the solution. The shunt alone left the slow case failing as before.
   On commit 0f563ec, signoff sim gave nominal offsets of 5.1e-12, 1.3e-12 and -8.9e-13 mV at tt, slow and fast,
   and ``signoff sim crossings/crossings.toml ota_offset`` gave 1.0e-11, -6.7e-13, 5.1e-9 and 4.4e-13 mV at
   cold_high, hot_low, ss_bcs and ff_wcs. The same commands on commit e5b510c gave -2.4e-7 mV, an error and
   5.0e-7 mV, and -3.0e-7, 3.4e-7, 2.1e-7 and 1.3e-7 mV. The nominal circuit is symmetric, so these figures
   are solver noise. Across those seven runs and seeds 1 to 30 at tt, the closures carried at most 69 pA and
   held at most 0.14 nV. Seeds 1 to 30 at tt (``--samples 30``) gave every figure of doc/mismatch.rst to its
   four decimals (sigma 0.653 mV, 1.247 mV at seed 24), so make mismatch was not rerun.

bias_startup not measured at two crossings
   In the first make crossings run (commit cee0007) bias_start printed start_us of 0.016 and 0.012 us at hot_low and
   ss_bcs, and signoff sim marked the row not measured, because a figure that far below its 20 us limit reads to it
   like a missing unit prefix. The bench now lists start_us in as_printed, and the next crossings run measured
   0.024 and 0.014 us there.

Comparator stuck on its last decision
   The NAND latch loaded the two latch nodes unequally, by state. Equal buffer inverters and a NOR latch fixed it.

OTA offset over its budget
   ota_offset at tt with seeds 1 to 30 (make mismatch, doc/mismatch.rst) gave a sigma of 1.69 mV and 3.80 mV at the
   worst seed, against 0.8 mV planned for int1 with its switches. The int1 OTA's offset reaches the converter's input
   at full size, so on its own it would break the specification's 3 mV at the worst of 30 seeds. A hand estimate
   with equal matching constants gives the 40u/1u input pair and the folding sinks similar shares, because the
   sinks carry 50 uA at about 0.2 V of overdrive and so have about 1.7 times the pair's gm. The split has not been
   simulated, and the OTA is not changed here. A larger pair and sinks at a higher overdrive are the likely fix.
   After the OTA's cascode bias and VOCM were changed (commit 029c2f8) the same run gave a sigma of 1.35 mV and
   3.05 mV at the worst seed, still over the budget.
   An operating point of ota_gain at tt gave the pair 246 uS at 30.8 uA (gm/Id 8), the sinks 193 and 131 uS and
   each top source 101 uS. With the kit's 4.5 and 7 mV um for the hv PMOS and NMOS that splits the 1.44 mV of the
   hand estimate into 1.01 mV from the pair, 0.92 mV from the sinks, 0.41 mV from the top sources and 0.17 mV
   from the current factors. The pair went to 160u/1u (gm 413 uS, gm/Id 13.4), and the sinks, the VBN diode and
   the PMOS cascode bias sink to 8 um length (same widths), which halves their gm per uA and doubles their area;
   the cascode bias triode device went from 1u/2u to 1u/3u, so the folding nodes sit at 0.49 V, 1.45 times the
   sinks' 0.34 V vdsat. No device was added, and the supply current of ota_gain's deck at tt moved from 246.87
   to 246.78 uA. The hand estimate is 0.63 mV; make mismatch on commit 160e839 gave a sigma of 0.653 mV and
   1.247 mV at the worst seed (24). ota_gain reads 89.5, 88.9 and 89.6 dB and ota_loop 77.4, 77.8 and 76.8 deg
   (common mode 85.4, 85.4 and 85.5 deg) at tt, slow and fast (signoff sim).

buffer_timing
-------------

Enable window outside the plan at the passive crossings
   The phases bench in ``make crossings`` on commit 665c4a4 (doc/crossings.rst) put the end of ENC at 0.90 us and
   the start of ENF at 0.61 us after PH1D rose at ss_bcs, and at 2.36 and 1.60 us at ff_wcs, against 1.0 to 2.0 us
   and 0.7 to 1.4 us planned. At tt, slow and fast they lie at 1.30 to 1.60 us and 0.88 to 1.08 us. Each ramp
   crosses a threshold near VDDA/2, so its time goes as VDDA times the ramp capacitance over the ramp current. At
   ss_bcs the low resistors give 13.1 uA from bias_gen (bias_start) against 9.0 uA at cold_high, with low
   capacitance and VDDA at 3.0 V, and ff_wcs has the opposite of each. The spread of 2.6 between the two is wider
   than the plan's factor of 2, so no ramp capacitor fits both ends. settle, with its window taken from the cells,
   still met its row at both (2e-5 uV at ss_bcs and 0.0046 uV at ff_wcs). Not fixed yet: a threshold that does not
   follow VDDA, or a ramp current that tracks the capacitor, would narrow the spread.

logic
-----

clock_gen without an operating point
   A static flip-flop stage added a bistable loop that ngspice could not solve. The chopper flip-flop's master stage
   is dynamic (it holds for 4 us at most), and the benches ramp the supplies from zero.

One-shots 11 % short
   The ENC and ENF windows ended at 1.34 and 0.91 us. The ramp capacitor units grew from 10.2 to 10.9 um.

Icarus and the gate netlist
   Icarus cannot read the cells' specify blocks, so the gate-level run of the directed test uses -gno-specify.

Saturation edges never reached
   tb_frame and the model's tests passed with the upper saturation test at rounded > 32768 or the lower one at
   rounded < -32769, so a frame that rounds to exactly 32768 would have read -32768 with OVR low. No frame rounded
   to within one code of either edge. Both now hold frames that round to 32767, 32768, -32768 and -32769 at each
   OSR, built from their accumulators by decimator.frame_for, and both slips are planted bugs that fail them.

Pin map of the cosimulated wrapper
   test_cosim.py ran at OSR 128 and TM 0 and read only D0 to D15 and DRDY, so it passed with CALLOW and FALLOW
   swapped, DTM and DOSR reordered or OSR and TM read in the wrong order. The pin check now compares all 27 outputs
   of the library with bitsill_ctrl in Icarus over frames at OSR 512 and TM 3, 2 and 1, and the three slips are
   planted bugs that fail it.

Crashed bench counted as a caught bug
   test_rtl.py took a missing failure count as a catch. A planted bug now counts as caught only when tb_frame ran to
   its end and printed failures above zero.

rtl_bench without a reset
   The first Verilator run of tb_model counted 92,551 failures from edge 1 on, with CALLOW and FALLOW low. Verilator
   takes a variable's initial value as no edge, so rst_n declared low never triggered the asynchronous reset. The
   bench now drives rst_n high, then low, then releases it. A comment in the bench that began with the word
   verilator was read as a pragma (BADVLTPRAGMA) and was reworded, and --timescale sets the unit of bitsill_ctrl,
   which declares none (TIMESCALEMOD).

Thin hold slack after the stock flow
   The first pass of bitsill_ctrl through the flow, with a hold margin of 0.1 ns, ended with no route violation and
   a worst hold slack of 0.015 ns at the fast corner with the 5 % derate (osr_last to dout[1]), because the flow
   repairs hold without the derate. HOLD_SLACK_MARGIN is 0.25 ns, and the same path then reads 0.114 ns (make flow
   on commit 3e140ed).

fine buffer layout
------------------

Via landings under the minimum area
   The first DRC run of layout/buffer_fine.py reported 103 M2.d, 125 M3.d and 125 M4.d errors (0.144 um2) on via
   landings, which were 0.32 um squares (0.10 um2) wherever no wire went on from them. They are now 0.40 um squares, and the metal2
   drain bar of a single-finger device is 0.50 um tall.

NWell too close around the tap rings
   NW.e1 asks for 0.62 um of NWell around an NWell tie inside thick oxide, and the drawn well reached only 0.3 um
   past the rings. It now reaches 0.7 um.

Tap ring corners
   The ntap1 and ptap1 strips of each ring abutted at the corners, where the contacts of the two strips came 0.16 um
   apart (Cnt.b) and their metal1 0.14 um apart (M1.b). The side strips now stop 0.3 um short of the corners, and
   metal1 (with pSD on the substrate rings) bridges the gap.

Port pin off its metal
   Pin.f_M5 flagged the IB label, which was placed where a trunk would be, but IB has a track in one channel only
   and so no trunk. A label now goes on the trunk only where one is drawn, and on the track otherwise.

   After these fixes the kit's deck reported no error, and LVS matched 48 devices and 8 ports on its first run.

fine_noise on the extracted netlist
   The deck checked the chopper switches' thermal noise by instance name (xchi1n and so on), and the extracted
   netlist renumbers the devices, so every run stopped on a missing vector. The deck now writes the noise plot and
   benches/fine_noise.py finds the closed switches by their gate nets in the simulated netlist. On the schematic it
   gives the figure of the old deck (19.57 nV/rtHz at tt).

fine_offset_drawn held to the schematic
   The first spec run of signoff/buffer_fine.toml reported the row as met on the schematic only (8.93 uV at tt),
   because the bench's sampling switch, switch_tg, had no layout. layout/switch_tg.py now draws it, it passes DRC
   and LVS, and the row is judged on both extracted netlists.

Whole-channel cycle 40 % dearer on the extracted core
   With Magic's netlist of buffer_fine in both legs, 10 cycles after start-up (32 to 112 us, a scratch command
   bench outside CI on the merged branches, six runs side by side) took 440 to 461 s at tt, slow and fast, and a
   cycle had about 2,700 accepted points against 1,984 on the schematic. Magic extracts each finger and dummy as its
   own transistor, 114 against 48. layout/merge_fingers.py joins fingers that share all four nets and their length
   and drops dummies on one net or on the rails, and signoff/bitsill.toml takes that netlist as the block's
   extracted one, with every capacitor kept. The same 10 cycles then took 346 s at tt and 350 s at fast, with two
   runs fewer beside them, and the first 32 us 174 s against 220 s. The points a cycle stayed near 2,650, so the capacitors and not the devices
   add the points. The whole-channel benches allow 110 minutes.

Junctions of merged fingers on the wrong net
   layout/merge_fingers.py added the drain areas and perimeters (ad, pd) of all fingers to the drain of the merged
   device and the source ones to its source, by position, but Magic names the two diffusions of a finger in either
   order. The merged netlist gave fold1 and fold2 59.36 um2 of junction each against 53.36 um2 in the fingers, tail
   89.5 against 100.0 um2, and ten more nets (src5 to src8 among them) 1.5 to 3.0 um2 off. A finger whose drain is
   on the merged device's source now gives its ad and pd to the merged as and ps, and every net then carries the
   same area and perimeter as in the fingers, dummies aside. ``signoff sim signoff/bitsill.toml fine_loop --corner
   tt`` gave a phase margin of 62.98 degrees on the old merge (commit 7f78e1c) and 63.11 degrees on the new one
   (commit 3e8c26e), against 63.04 degrees with the unmerged netlist in a scratch copy of the configuration. The
   remaining 0.07 degrees was not traced. fine_noise gave 19.487 nV/rtHz at tt on both merges.

Two layout builds at once
   Two copies that ran make layout at the same time failed in the kit's PCell library, which writes and removes
   /tmp/bondpad_code_pre.py while it loads. Layout builds run one at a time.

switching events a cycle
------------------------

Fewer events in clock_gen and buffer_timing
   A whole-channel cycle has about 2,700 accepted points at tt, and the aim was to cut the distinct switching
   instants of clock_gen and buffer_timing. In a trial version of the two cells, which was not kept, PH1D and PH2D
   followed PH1 and PH2 by four gate delays (0.7 to 0.8 ns) instead of a starved stage of about 12 ns. Only the
   pull-ups of the non-overlap stages were starved, so each CLK edge gave one cluster of events and a second one
   about 25 ns later, and the ramp resets took about 1 ns. The timing runs were 10 cycles from 32 to 112 us of the
   whole channel at 0.75 V, a scratch command bench outside CI run with signoff sim, against the same bench on the
   cells kept (commit 8f145e1). CPU seconds depend on the other runs that shared the machine, so the points are the
   firmer figure.

   ====== ============== ============= =========== ========== ===============================
   Corner Base s a cycle New s a cycle Base points New points Largest int1 and int2 change
   ====== ============== ============= =========== ========== ===============================
   tt     27.6           31.0          2,720       2,502      0.040 mV and 0.105 mV
   slow   27.2           28.3          2,728       2,504      0.004 mV and 0.006 mV
   fast   31.3           25.4          2,646       2,446      0.006 mV and 0.007 mV
   ====== ============== ============= =========== ========== ===============================

   The changes compare both integrators' outputs at the end of each PH2 with the cells kept, at tt over 52 cycles to
   440 us (20 of them in the first frame), and at slow and fast over 22 warm-up cycles. No comparator decision
   differed. At every corner PH1D and PH2D fell after PH1 and PH2, LATCH was high from the fall of PH1 to the fall
   of PH2, and PH2 rose 26 to 30 ns after LATCH (28 to 33 ns with the cells kept). The end of ENC and the start of
   ENF came 20 ns later after PH1D than before. In a block bench of the two cells with 0.2 pF on each phase, PH1 and
   PH2 reached 10 % of VDDA 0.5 to 0.6 ns before PH1D and PH2D left 90 %, against 13 to 15 ns before. The gain is 7
   to 8 % of the points, below the 15 % that would justify the change and with a phase margin cut from about 14 ns
   to under 1 ns, so the cells were kept as they are. Each remaining cluster still costs about 100 to 700 points,
   because the integrators and the comparator respond to every phase edge, and the 20 ns maximum step alone sets 400
   points a cycle.

   Three earlier versions failed:

   - All non-overlaps from gate delays, about 1 ns, with the regenerative thresholds of the last item. Points fell
     to 2,089 a cycle at tt, but PH2 then rose about 1 ns after LATCH, while the comparator was still regenerating,
     and the step of int2 entered the decision. In the warm-up 11 of 22 decisions differed from the cells kept.
   - The same with about 25 ns after PH1D falls only (2,362 points a cycle at tt). PH1 rose only 1 ns after RSTI
     fell at the controller, with level_up still to pass it on. int1 lost charge at the start of the frame's second
     cycle (106 mV against 169 mV), which points to both reset switches closed for a moment, and 6 of 20 frame
     decisions differed. The final trial kept the wait after PH2D falls for that reason, because the controller's
     outputs change on the rising CLK edge.
   - Regenerative ramp thresholds, a pmos from the threshold inverter's output back onto its ramp (and on k1). With
     a 1u/0.4u pmos a block run stopped with "timestep too small" at node ib as the ramp reached VDDA. With 1u/2u
     the whole channel at tt stopped at 329.48 us, on the coarse ramp's crossing in the first frame, after twice the
     Newton iterations a point of the cells kept from 112 us. The plain threshold inverters stay, with their slow
     crossing.

Where a cycle's iterations go
   A profile of cycles 4 and 5 at tt (a scratch command bench outside the project, run with signoff sim, pausing
   the transient at fixed times within each cycle and reading rusage at each pause) put 7,043 of a cycle's 9,061
   iterations in the first 100 ns after the two CLK edges, 1,194 on the two enable thresholds of buffer_timing and
   852 on the 20 ns steps of the quiet phases. The pauses add breakpoints, so these counts are a few per cent above
   those of a run without them. The edges cost through the switched-capacitor network's response to each phase
   edge rather than through the edges themselves: output stages of a quarter of the width in clock_gen (1.5u/3u,
   edges of about 1 ns) cut the cycle only to 8,639 iterations.

Solver window inside the warm-up
   solver_window judged each setting over cycles 4 to 13, which lie in the warm-up, where the integrators are held
   in reset. Every decision there is 0 and both integrators end each PH2 at 0.19684 and 0.17997 V, so the rule of
   the same decisions tested little of the loop. The window is now the first ten cycles of frame 0, and
   ``make solver-window SOLVER_AT=...`` compares the decks' own setting with a candidate.

Reworked timing cells and warm-up, not kept yet
   A trial of the whole of the cost work was built and run, and is not in the channel yet because a full run
   stopped. It had four parts:

   - clock_gen with PH1D and PH2D rising within a gate delay of PH1 and PH2 and LATCH rising as PH1D falls, three
     clusters of events an edge instead of four. The profile above went from 9,061 to 8,679 iterations a cycle.
   - clock_gen's delay stages as minimum inverters starved by a fixed-gate pmos into cmim loads. A run saved at
     slow had shown k2 pulled to -0.445 V and e2 to -0.14 V by the channel charge of the long devices that
     switched there, into nmos gate loads.
   - buffer_timing with one ramp mirrored from IB and two thresholds IB times an rppd ladder below VDDA, each read
     by a two-stage comparator with an edge of about 10 ns, so that the window goes as rppd times cap_cmim. The
     phases bench met every row at tt, slow, fast and the four crossings (ENC ending 1.15 to 1.75 us and ENF
     starting 0.80 to 1.22 us after PH1D), and settle met its row at tt, slow, fast, ss_bcs and ff_wcs.
   - No .ic on the CMFB nodes, a start-up refresh of four times the capacitance in ota_fd while RST is high, which
     brought the output common mode within 1 mV 48 us after the supply ramp started at tt, slow, fast and
     cold_high, and a warm-up of 10 cycles.

   On the trial, solver_window at trtol 3 cost about 8,090 iterations a cycle in frame 0 at tt, slow and fast,
   against 8,776 in the CI run of 2dbf711. Looser settings stopped ("timestep too small ... cause unrecorded"):
   trtol 7 at 40.0305 us at tt and 32.0376 us at slow, trtol 5 at 48.0374 us at slow, each about 35 ns after a CLK
   rise where k2 crosses the fb2 inverter's threshold, and a 200 ns maximum step at trtol 3 at 24.95 us at tt (in
   the start-up), at 32.75 us at fast and 57.76 us at slow (the two comparator edges of buffer_timing). 96 fF
   loads on the threshold stages of clock_gen did not move the trtol 7 stop at slow (48.0383 us). A run that saved
   every node up to such a stop showed the step growing from 45 ps to 3.3 ns over the linear k2 ramp, and the next
   step, carrying fb2, PH1 and every switch on it, failing to converge and falling to 2.5e-20 s.

   The clean-clone CI run of the trial at trtol 3 and the 20 ns step then stopped conv128 at slow at 577.24 us,
   1.24 us after a CLK rise, on the fine comparator edge of buffer_timing, while the other five whole-channel runs
   had passed 720 us. The phases bench at slow stopped too, at 8.021 us ("trouble with node xbias.ngate"), once the
   start-up refresh's RST loads had joined it. The runs that finished read 24577 at tt (1,135,167 iterations for
   the whole run against 1,457,758, 7,838 a cycle after 30 us) and 24585 at fast for conv128, and 0, 24577 and
   24577 for modes128 at tm = 1, 2 and 3, and .ci/run ended in 78 minutes. A smooth ramp lets the step grow, and a sharp threshold edge then arrives with a step far
   longer than the edge, at the decks' own setting too. The channel keeps its earlier cells and warm-up until a
   threshold stage is found that lets the step shrink ahead of its edge.

Where a looser setting stops on the cells kept
   Two scratch copies of the tree with WARMUP at 16 and no .ic ran solver_window at slow with trtol 7 and a 200 ns
   maximum step (signoff sim). With KLU the run stopped at 81.508 us, and with the Sparse solver at 33.637 us, both
   "timestep too small ... cause unrecorded" about 1.5 us after a CLK rise, where the coarse ramp of buffer_timing
   reaches its threshold inverter. So the linear solver is not the cause. ngspice prints "cause unrecorded" when
   it holds no node or device of a failed Newton iteration. That fits retries rejected on their truncation error
   until the step reached its floor, and also Newton failures that no node's convergence test flagged, such as a
   device model's own voltage limiting. The runs did not tell the two apart. A second KLU run with every node saved from 81.3 us took other steps
   from the start (126,342 iterations to 80 us against 95,600) and passed that crossing, so its record shows the
   chain without the stop. It reached the chain with steps of 40 to 100 ns. The coarse ramp stood at 1.47 V, tcb
   fell from 2.3 to 1.34 V in 20 ns and then stalled near 1.34 V for about 2 ns while tc rose through it, which
   fits a kick back through the second inverter's gate-drain capacitance. ENC then fell in about 80 ps, with
   steps down to 6 ps. This points to a threshold stage whose next stage cannot kick its input, and to enable
   edges of a nanosecond or more. It is a diagnosis only, and no cell was changed.

fine_offset_drawn without a bias_gen
   In the CI run of commit 11ee415 every seed of fine_offset_drawn stopped with "unknown subckt bias_gen", because
   signoff/buffer_fine.toml shares the fine_offset deck, which now takes bias_gen, and lists only the drawn cells.
   Its bench now runs benches/fine_offset_alone.sp, the same circuit and measurement (benches/fine_offset.inc) with
   an ideal 10 uA and VOCM at half of VDDA, and reads 8.93 uV at tt over 16 seeds (signoff sim).

Buffer benches reach their operating point by the transient fallback
   With IB and VOCM from bias_gen, the operating points of fine_loop, fine_noise, fine_offset and settle fail gmin
   and source stepping and are reached by ngspice's transient fallback, which signoff notes in the CI run of commit
   11ee415. With the ideal 10 uA the same benches converged by gmin stepping. The figures agree with the ideal-bias
   runs (fine_stability 64.6 against 64.2 deg at slow, fine_noise 19.5, 17.7 and 21.5 against 19.6, 17.4 and
   22.4 nV/rtHz at tt, slow and fast), so the fallback appears to settle on the working state. Nodesets on bias_gen's gates, and on its gates and the four IB nodes,
   did not change this in fine_loop at slow (signoff sim outside CI). In hand runs of that deck, guesses for 12 of
   the fine buffer's 22 internal nodes did not help either, while guesses for all 22, rounded to 0.1 V from the
   fallback's solution, let the operating point converge at once. The benches do not carry such guesses yet.

model
-----

Capacitor counts misread from the netlist
   The first reader of analog/integrator.spice matched each unit by its instance name and by w= ahead of l= on one
   line, and took no m=. On copies of the netlist with one unit of c1 on each side written with l= first, split by
   a continuation line or renamed, it read c1 = 8 where 9 are drawn. With m=2 on one unit a side it read 9 where
   the circuit has 10, and with one unit a side moved onto the nets of c2 it still read 9:80 where the circuit is
   8:81. A ratio error of 0.6 % already misses the stf row. The reader now expands int1_net into the integrator at
   each stage, takes every cap_cmim with its parameters in any order, continuation lines and m=, and counts a unit
   by the two nets it joins. A unit on a pair of nets that no array of its stage joins, or of a second shape in its
   stage, is refused. The same five copies read 9, 9, 9, 10 and 8:81 (tests/test_netlist.py).

In-band noise of the ideal loop below the specification's NTF
   model_noise reads -6.89 dB against the window of -3 to 3 dB (signoff sim model_noise at tt on commit bbc0ecf).
   The loop's in-band noise is -117.99 dBFS where 1/3 of error power through (z - 1)^2 / (z^2 - 1.225 z + 0.4415)
   predicts -111.09 dBFS over the same 1014 bins. Three checks of the measurement were run by hand on the same
   commit and loop, none of which brings the figure into the window, so the row stays on signoff/pending.

   #. Integration of the prediction. A trapezoid over 2,000,001 points of the continuous NTF from DC to
      125 kHz/1024 gives 3.938e-12 against 3.887e-12 summed over the counted bins, 0.06 dB apart. With the
      measured noise completed by the predicted power of the DC and tone bins it leaves out, the figure is
      -6.63 dB.
   #. The window's noise bandwidth. A 4-term Blackman-Harris window (noise bandwidth 2.00 bins against 1.50 for
      Hann) with five guard bins gives -6.74 dB, and no window at all, which the coherent tone allows, gives
      -6.85 dB. The Hann scaling therefore neither loses noise nor lets out-of-band noise leak in.
   #. The band edge and the record. 2^22 cycles give -7.32 dB at the band edge of 122.07 Hz, and -7.05 and
      -7.27 dB at 1.5 and 2 times that edge. 2^20 cycles give -7.13 and -7.22 dB at 1.5 and 2 times the edge.

   The loop's own linearised NTF, with the quantizer gain 4.3103 fitted by model_ntf, predicts nearly the same
   noise (-6.82 dB), so the gap is not in the NTF. It is in the error. In a hand run of the same loop, the error
   e = y - k v2 with k = 4.3103 carries 0.42 of power in all, but its density within the band is 6.65 dB below
   that of white noise of power 1/3, which the linear model assumes. The one-bit quantizer's error is far from white
   within the band, so the row's prediction does not hold for this loop.

model benches
-------------

int1's OTA noise counted ten times over
   The first model_sndr run at tt (commit a0351b2) read 70.9 dB with 148.7 uV of noise in the words, 135 uV of it
   from int1's OTA. Its .noise was referred to the DAC input through the capacitive gain C1/C2 of 0.11, while the
   OTA's noise reaches the output through the noise gain of about 1.1, so the referral multiplied it by
   (C1 + C2)/C1, about 9.9. In PH2 the summing node carries the OTA's noise onto C1 exactly as it carries the
   offset, unreduced, so the noise is now referred to a 0 V source in series with the OTA's input.

Mismatch draws follow the deck's text
   int1's and int2's OTAs were meant to take the two draws of two instances in one deck, the measured one first or
   second. In model_offset at tt sample 13 (commit bb4474f) the int1 arrangement read -1.804 mV, but ota_offset's
   own deck, which lacks only the second OTA after the measured one, read 0.220 mV at that seed (ngspice by hand on
   the same header), so a draw does not follow the instance's place. The two arrangements still give int1 and int2
   separate draws (-1.804 and +1.365 mV), and the bench says so.

Integrated noise plots named by count
   The first model_sndr run stopped with "no such plot named noise4". A one-point noise sweep leaves no integrated
   plot, so the second run's totals landed in noise3. The decks now read the totals from the current plot, which a
   noise run leaves at its integrated one.
