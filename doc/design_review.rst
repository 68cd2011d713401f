Design review
=============

The architecture was reviewed before any circuit was designed, by reading and hand calculation against the
specification and its locked limits. A second review of the plan added the cases S1 and S2, a review of the first cut
added C1 to C6 and C12 to C17, and a review of the second landing added W1 to W4 and C7 to C11. W5 was found by the phase bench at
the crossings, W6 and W7 come from the work on a whole-channel run's cost, and C18 corrects two statements of the
datasheet. The table keeps each failing case with its severity, the fix taken and the run or test that covers it.
Where the covering part is not built yet, the case stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fine buffer, sized only to finish a 10 mV residue, slews its own 1.0 V step far too slowly, so it drags the
       sampling node back when ENF closes and the sample ends hundreds of millivolts off.
     - Serious
     - The fine buffer is sized for at least 1.5 V/us and 2 MHz loaded unity-gain bandwidth at the slow corner, with a
       phase margin near 60 degrees.
     - settle, at every corner (settling row)
   * - R2
     - With the output chopper at the NMOS cascode sources only, the top PMOS mirror of the fine buffer stays outside the
       choppers and its mismatch alone gives about 0.4 mV of offset at the worst seed.
     - Serious
     - The output chopper also swaps the mirror at the PMOS cascode sources, so only the cascodes and the class-AB stage
       remain outside.
     - fine_offset, 16 seeds at every corner
   * - R3
     - The comparator bit reaches the controller one edge after its cycle, so a frame counted on its own M edges would
       take y[-1] to y[M-2] and read up to 28 mV off at OSR 128.
     - Serious
     - The bit of cycle n is registered at the edge that starts cycle n+1, and the last bit of a frame is counted at the
       next frame's first edge before the accumulators clear. The model carries the same latency.
     - tests/rtl/tb_frame.sv (directed frames with unequal first and last bits), and a controller-only cosimulation
       (tests/test_cosim.py) whose word equals the model's for the same bits; conv128 against the model
   * - R4
     - The in-band noise row predicts the loop's noise with a quantizer gain of 4.3, while the one-bit loop runs at an
       effective gain near 8, so the ideal loop reads 4 to 7 dB below the prediction.
     - Serious
     - The stimulus and prediction are fixed, and the figure is reported as it comes and never tuned.
     - model_noise (not built, pending)
   * - R5
     - The SNDR allowance ignored the 1.62 dB droop of the frame filter at 100 Hz, which leaves 70.8 dB with the planned
       noise.
     - Serious
     - The noise and distortion budget is 131 uV rms against the attenuated tone, and model_sndr fits the output
       tone's amplitude and phase.
     - model_sndr (not built, pending)
   * - R6
     - Three test-mode frames in one run would take 27 to 35 minutes against the 30-minute limit of a run.
     - Moderate
     - modes128 runs each test mode as its own run, and the cost of the whole circuit per cycle is measured and kept in
       the README. In the CI run of commit 1f6822f a cycle cost about 30 s side by side, not 4 to 5 s, each of the six
       whole-channel runs took 77 to 85 minutes, and the benches allow 130 minutes.
     - modes128 at tm = 1, 2 and 3 as three runs; README, simulation cost
   * - R7
     - The switched-capacitor CMFB starts from an arbitrary voltage and needs about 30 cycles to settle, which spoils the
       only frame of a whole-circuit run.
     - Moderate
     - The controller holds the integrators in reset for 32 cycles after rst_n is released (W6).
     - tests/rtl/tb_frame.sv (warm-up length); make warmup; conv128 and modes128
   * - R8
     - A capacitor-ratio error of 0.55 % already fails the stf row.
     - Moderate
     - Every ratio is made of whole units of one shape (C1:C2 = 9:80, C3:C4:C5 = 45:18:100), and the model reads the
       counts from the netlist.
     - conv128 model (counts from analog/integrator.spice), model_ntf (not built, pending)
   * - R9
     - level_up is weakest at ss, -20 C with VDDD at 1.08 V and VDDA at 3.6 V, which is no locked corner.
     - Moderate
     - The pull-down is sized for at least three times the pull-up current at that point.
     - phases at the crossing cold_high of make crossings, which is that point: level_up on CLK switches rail to rail
       there with a 6.06 ns delay (doc/crossings.rst)
   * - R10
     - The loop overloads in the top few percent of full scale, and at 1.0 V DC the second integrator runs away.
     - Moderate
     - The linear range is to be stated in the datasheet, and the controller sets OVR when abs(acc1) exceeds 0.95 M or
       the word saturates.
     - tests/test_decimator.py (OVR threshold); rtl_bench (frames at 0.97, 0.99 and 1.0 of full scale from the loop
       model); doc/datasheet.rst (linear range)
   * - R11
     - d_cosim draws no current, so a transient supply figure misses the controller.
     - Moderate
     - conv128 adds the controller's power from OpenSTA on its synthesized netlist as an estimate and prints the parts.
     - conv128 (supply_current row)
   * - S1
     - DRDY rises after the next frame has begun, so a hub that switches electrodes on DRDY feeds the first sample of
       the new frame from the old electrode, an error of 2/M of the step (3.9 mV at OSR 512 for 1 V).
     - Serious
     - The controller has an output EOF, high during the last cycle before each frame, and the hub switches on the
       clock edge that ends it.
     - tests/rtl/tb_frame.sv (EOF timing), tests/test_loop.py (an electrode switched on the frame edge, and one
       cycle late)
   * - S2
     - TM is sampled at the frame start, so a tester that changes TM on DRDY reads the previous mode's word and can
       blame the wrong path.
     - Moderate
     - The controller outputs the TM and OSR of each word's frame (DTM, DOSR), updated together with DOUT.
     - tests/rtl/tb_frame.sv (TM and OSR changed on DRDY), modes128 (the word's tag must equal tm)
   * - C1
     - Every whole-channel run stopped with "timestep too small" on a CLK rising edge between 248 and 288 us. The
       bench's pulse source loses its breakpoint at those edges, because its period wrap rounds one period short.
     - Serious
     - The whole-channel clock is a PWL that lists every corner of every period up to the stop time.
     - tests/test_clock.py; conv128 at tt, slow and fast and modes128 at tm = 1, 2 and 3 run to their words
   * - C2
     - At the slow corner the Sparse solver's ordering made 23,515 fill-ins against 4,171 at tt, so a cycle took
       90 s, and a whole-channel cycle cost 34 s at tt against the plan's 4 to 5 s.
     - Moderate
     - The whole-channel decks use KLU and raise trtol to 3 after the first 30 us. The cells were left as they are,
       because Schmitt-trigger thresholds in clock_gen and buffer_timing stopped every loosened run.
     - conv128 and modes128 in CI (run time in the README)
   * - C3
     - The controller's power estimate read a one-line garbage activity file, annotated no pin and still printed a
       current.
     - Moderate
     - rtl/power.tcl exits with an error unless the activity file annotates every pin.
     - tests/test_power.py (a garbled file and one of a foreign scope must fail)
   * - C4
     - A whole-channel cycle had about 2,400 accepted time points, most of them on the switching events of clock_gen
       and buffer_timing at steps near 10 ps, and the 22 standard-cell drivers of the pins that leave the IP added
       about 13 % to the run.
     - Moderate
     - trtol is raised to 3 after start-up with a 20 ns maximum step, and the pins that leave the IP are driven by a
       dac_bridge with 1 ns edges into a 10 fF load. Real gates stay on the five outputs that drive level_up. The
       cells keep their switching events, because every run with Schmitt-trigger thresholds or a looser set-up
       stopped at a ramp threshold or a phase edge, and a trial with one cluster of events fewer on each CLK edge
       cut only 7 to 8 % of the points a cycle while shrinking the gap between PH1 and PH1D to under 1 ns.
     - conv128 and modes128 in CI; the 10-cycle timing runs and the cost per run in the README
   * - C5
     - No block was run at the crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at
       3.0 V, MOS and passives at opposite corners), so a block weak there went unseen.
     - Moderate
     - ``make crossings`` runs each block's short benches once at four crossing corners from crossings/crossings.toml,
       a configuration that CI does not run, and writes doc/crossings.rst, failures too.
     - make crossings (doc/crossings.rst names its commit)
   * - C6
     - With bias_gen's own bias the OTA gain at 0.6 V per side fell to 61.3 dB at fast and 61.7 dB at ff, 85 C,
       3.0 V, because VOCM from two NMOS diodes dropped to 1.23 V and put the NMOS cascode in triode. The bench fed
       an ideal 10 uA and 1.4 V.
     - Serious
     - VOCM is half of VDDA, the middle of the output range at every corner, and the NMOS cascodes take a replica
       bias that tracks the sinks' vdsat. ota_gain and ota_loop take IB and VOCM from bias_gen, and ota_loop injects
       current as well as voltage at its loop break. The buffer benches (coarse_loop, fine_loop, settle, fine_offset
       and fine_noise) take IB and VOCM from bias_gen too, except the bench of fine_offset_drawn, which may hold
       drawn blocks only and takes an ideal 10 uA (benches/fine_offset_alone.sp).
     - ota_gain at every corner over 0.6 V per side, and the planted fault
       tests/cases/faults/cascode_bias_diode.patch, which it must catch
   * - W1
     - ota_fd had an input-referred offset sigma of 1.351 mV and 3.046 mV at its worst of 30 seeds (make mismatch on
       commit 029c2f8), against 0.8 mV for int1's pair and switches, so the converter-offset row would fail on int1
       alone, whose offset reaches the input at full size.
     - Serious
     - The input pair is four times larger (160u/1u) and the folding sinks and their bias diodes are 8 um long, which
       halves their gm for the same current. The pair, the sinks and the top sources were split by hand first.
     - make mismatch on commit 160e839 (doc/mismatch.rst): sigma 0.653 mV, worst 1.247 mV; ota_gain, ota_loop and
       the planted fault cascode_bias_diode at every corner
   * - W2
     - No bench timed clock_gen or buffer_timing. settle drove its switches from pulse sources at nominal times, and
       a recorded trial cut PH1 to PH1D below 1 ns with no comparator decision changed, so a later timing redesign had
       nothing to be checked against.
     - Moderate
     - The bench phases holds clock_gen, buffer_timing and level_up under the channel's own switch and latch loads,
       times every interval from a cycle's own CLK edge, and bounds each with a row that signoff/bitsill.toml adds to
       the locked ones. settle takes its phases and enables from the same cells.
     - phases with its rows at tt, slow and fast in CI and at the four crossings (make crossings); settle at every
       corner
   * - W3
     - The gating of ENC by CALLOW and ENF by FALLOW lives in buffer_timing, and with healthy buffers the test modes
       10 and 11 read the same word, so CI could not see an enable lost in a test mode.
     - Moderate
     - The phase bench prints how long ENC and ENF are closed within PH1D in each TM code, and whether SEL follows
       SHORT, with bounds of 0 ns for ENF in mode 10 and for ENC in mode 11.
     - phases at tt, slow and fast in CI; make dead-paths outside CI
   * - W4
     - CI took 92 of its 120 minutes, and on a machine that runs a cycle 1.4 times slower ``make conversion`` printed
       nothing for 105 minutes and then ended with a Python traceback, because its ngspice run had a 6,300 s time-out.
       trtol 7, which cut a cycle by a quarter in a 10-cycle window, stopped full runs at tt and slow.
     - Moderate
     - A solver setting is kept only with the same decisions and both integrators within 10 uV over the first ten
       cycles of frame 0 at every corner (cycles 4 to 13 at first, which lie in the warm-up), and full runs that
       finish. trtol 5 passed the window but stopped a full run at slow, as trtol 7
       did, so the runs keep trtol 3 until the timing cells get clean thresholds. A whole-channel run sets no time
       limit of its own, reports its time and ngspice's counts every ten cycles, and ends with one line of error.
     - make solver-window and full runs outside CI (doc/failures.rst, trtol after start-up); conv128 and modes128 in
       CI; tests/test_solver.py
   * - W5
     - The enable window follows VDDA times the ramp capacitance over bias_gen's current, so at the crossings with
       passives opposite to the transistors it leaves the planned range: ENC ends at 0.90 us and ENF starts at
       0.61 us at ss_bcs, and 2.36 and 1.60 us at ff_wcs, where ENF is closed for 2.37 us of PH1D.
     - Moderate
     - Not fixed yet. settle still meets its row at both crossings with the window of the cells. A threshold that
       does not follow VDDA, or a ramp current that tracks the capacitor, is the likely fix.
     - phases at ss_bcs and ff_wcs in make crossings (listed on signoff/pending)
   * - W6
     - The whole-channel decks started both CMFB nodes from an .ic near their settled value, so the 32-cycle warm-up
       had not been shown from a real power-up, and it was a fifth of every whole-channel run.
     - Moderate
     - The decks power up from their supply ramps with no .ic. The output common modes come up about 0.5 V off and
       the switched-capacitor CMFB removes a third of the error a cycle. 16 cycles left frame 0 8 codes off at
       cold_high with -0.9 V and 32 did not, so WARMUP stays 32. Every consumer of the constant (the benches,
       tb_frame, the Verilator bench, ctrl_cosim.sp) reads it from the RTL.
     - make warmup (frames 0 and 1 at four corners and two inputs, the same word in seven runs, 8 codes apart at
       cold_high with -0.9 V, listed on signoff/pending); conv128 and modes128 in CI; tests/test_rtl_bench.py,
       tests/test_rtl.py
   * - W7
     - clock_gen's delay stages and buffer_timing's ramps are slow ramps into plain inverters. Every looser solver
       setting stops on them, which holds a whole-channel run near 8,800 iterations a cycle, and the crossings put
       the enable window outside its plan (W5).
     - Moderate
     - Not fixed yet. The reworked cells of the earlier trial stopped a full run at slow, and the cause of the
       stops is still open (doc/failures.rst).
     - conv128's counts in CI; signoff/pending (whole_channel_iterations)
   * - C7
     - ota_gain gave no figure at the crossing ss_bcs. Its operating point at -0.6 V per side carried 120 uA through
       an ideal closure into a summing node at -0.82 V, a false solution of the bench that transients of int1 do not
       show.
     - Moderate
     - ota_gain and ota_offset reach each point by continuation from the last solution and refuse an operating point
       in which a closure carries more than 1 nA (ota_offset also more than 1 uV across it).
     - make crossings (ota_gain at ss_bcs); the planted fault cascode_bias_diode at tt, slow and fast
   * - C8
     - layout/merge_fingers.py added junction areas by position, though Magic names a finger's diffusions in either
       order, so fold1 and fold2 carried 6 um2 too much and tail 10.5 um2 too little.
     - Minor
     - Each finger's areas and perimeters go to the net they sit on, and a garbled transistor line stops the merge.
     - tests/test_merge.py (a swapped finger in both orders, dummies, another length, three spoiled files, and the
       per-net totals of the extracted core)
   * - C9
     - benches/fine_noise.py made the fine_noise figure with no test of its reader or its input referral.
     - Minor
     - The script is split into functions with a strict raw-file reader.
     - tests/test_fine_noise.py (a known answer of 16 nV/rtHz, wrong devices that would change it, and garbled,
       truncated and missing inputs)
   * - C10
     - tests/test_power.py accepted 0.1 to 100 uA around a figure of 1.45 uA.
     - Minor
     - The controller current is held within 30 % of 1.45 uA, which fails on half or twice the figure.
     - tests/test_power.py
   * - C11
     - The int1 capacitor and switch network was copied into three OTA benches, which had drifted from
       analog/integrator.spice (no 10 fF top-plate and 30 fF output wires), the netlist that the model reads.
     - Minor
     - The network is the subcircuit int1_net in analog/integrator.spice, taken by the integrator and the benches.
     - ota_gain and ota_offset gave the same figures before and after the move; tests/test_loop.py reads 9, 80, 45,
       18 and 100 units
   * - C12
     - The capacitor reader needed w= ahead of l= on one line, took no m= and no continuation line, and classed a
       unit by its instance name. On edited copies it read c1 = 8 for 9 drawn, 9 for 10 with m=2, and 9:80 for a
       circuit of 8:81, where a ratio error of 0.6 % already fails the stf row.
     - Serious
     - Every cap_cmim is read with its parameters in any order, continuation lines and m=, classed by the two nets
       it joins, and refused when it fits no array or a stage mixes shapes.
     - tests/test_netlist.py (each misread case and the refusals); model_ntf reads 9, 80, 45, 18 and 100
   * - C13
     - No test reached the word's saturation edges. A frame at OSR 128 with acc1 = 108 and acc2 = 7744 rounds to
       exactly 32768, and a slip of the upper test to ``rounded > 32768`` read -32768 with OVR low while tb_frame and
       pytest passed. The lower edge had the same gap.
     - Serious
     - Frames that round to 32767, 32768, -32768 and -32769 at both OSRs are built from their accumulators
       (decimator.frame_for).
     - tests/rtl/tb_frame.sv, tests/test_decimator.py, rtl_bench; planted bugs saturation_high and saturation_low
       in tests/test_rtl.py, and the [[fault]] saturation_edge on rtl_bench
   * - C14
     - tests/test_cosim.py ran at osr = tm = 0 and read only d0 to d15 and drdy, so a wrapper with CALLOW and FALLOW
       swapped, DTM and DOSR reordered, or the OSR and TM inputs reordered passed it.
     - Moderate
     - A cosimulated run at OSR 512 with TM 3, then OSR 128 with TM 2 and 1, compares all 27 outputs of the d_cosim
       library with bitsill_ctrl in Icarus after every edge.
     - tests/test_cosim.py, with the three wrapper slips as planted bugs that must fail it
   * - C15
     - tests/test_rtl.py counted a crashed bench as a caught bug, since a missing failure count read as 1.
     - Minor
     - A planted bug counts as caught only when the bench ran to its end and reported failures.
     - tests/test_rtl.py
   * - C16
     - int1's top plates sample VOCM and nothing chops the OTA, so its thermal and flicker noise reach the input
       almost unreduced over the band, and the model had no noise term for it.
     - Moderate
     - model_sndr takes the OTA's input noise from .noise of ota_fd with bias_gen's bias at the corner and adds it
       at the input, as an estimate.
     - model_sndr at slow (row sndr) and at tt and fast (row sndr_stretch, missed at fast and listed on
       signoff/pending)
   * - C17
     - The datasheet, to which R10 points for the linear range, was not written.
     - Minor
     - doc/datasheet.rst is written, with its plots made by ``make plots``.
     - doc/datasheet.rst; the README's results table and signoff/pending name the same CI run
   * - C18
     - The datasheet said a dead fine path leaves normal mode right, and blamed the fast SNDR of 74.8 dB on OTA
       flicker noise, where the estimate books leakage noise integrated on C2.
     - Minor
     - Both corrected in words.
     - None (words only).
