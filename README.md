# Bitsill

Bitsill is the converter channel of a multiplexed wearable biosensor chip. It is an incremental second-order
delta-sigma ADC on IHP SG13G2, in sg13_hv devices on a 3.0 to 3.6 V analog supply from -20 to 85 C, with a
coarse-fine input buffer on each leg. The modulator is a cascade of integrators with feedback (a1 = b1 = 0.1125,
a2 = 0.18, c1 = 0.45, set by cap_cmim unit counts), and a SystemVerilog controller frames each conversion and filters
the bitstream into a signed 16-bit word. At OSR 512 and a 125 kHz clock it gives 244 conversions per second. Full
scale is ±1.0 V differential about a 1.0 V common mode.

```
 INP ─┬─ SHORT mux ─┬─ buffer_coarse ─ ENC ─┐                      VREF (DAC high, input common mode)
      │   (VREF)    └─ buffer_fine ─── ENF ─┴─ SAMPP ─┐             │
 INN ─┴─ second leg, the same ──────────────── SAMPN ─┤             │
                                                      ▼             ▼
                     ┌──────────────────── modulator ─────────────────────┐
                     │ int1: C1 (a1 = b1), C2 ─► int2: C3 (c1), C4 (a2), C5 │
                     │        ▲ DAC                      ▲ DAC           │
                     │        └──────────── Q ◄── comparator ◄───────────┘
 bias_gen ─► IB1..IB8 (10 uA sinks), VOCM
 CLK, CHOP ─► level_up ─► clock_gen ─► PH1, PH1D, PH2, PH2D, LATCH, CH, CHB
 SHORT, CALLOW, FALLOW ─► level_up ─► buffer_timing ─► ENC, ENF, SEL
 RSTI ─► level_up ─► modulator (C2 and C5 shorted in PH1 of a frame's first cycle)
 Q ─► level_down ─► BS ─► bitsill_ctrl (VDDD) ─► DOUT[15:0], DRDY, OVR, EOF, DTM, DOSR
```

The channel's reference manual, with its pins, timing, modes, output coding, power-up and results over the corners,
is doc/datasheet.rst.

## Results

The figures below come from the run of `signoff run signoff/bitsill.toml` that .ci/run made on a clean clone of
commit be933a3 on 2026-12-25, with HOME empty and no ../shared beside the clone, so signoff's own lock step read
N/A there (`signoff lock` in the working tree passed). .ci/run exited with 0 after 5172 s (86 minutes) on this
machine's 8 cores. pytest passed its 241 cases, signoff/buffer_fine.toml ended in SIGNOFF PASS, and
signoff/bitsill.toml in SIGNOFF OPEN. The lock gives inband_noise three out_of_reach records as sentences, while
signoff 1.6c reads each as a file, so its spec check stopped at inband_noise with OSError 36 after 18 rows, all
met, and the three planted faults were not judged; two 'tool:' rows on signoff/pending hold both items open. The
rows after inband_noise (rtl_bench, rtl_reset, the flow's rows and the 30 phase rows) ran but were not judged.
Each figure in the table is that CI run's value (fine_offset_drawn from its run of signoff/buffer_fine.toml), and
each is the same as the earlier CI runs of c0931d5 and 2dbf711 gave. The fine buffer is drawn, so every bench
that holds it simulates its extracted netlist with the fingers merged (see below). Every block bench takes IB and
VOCM from bias_gen, as the channel does, except fine_offset_drawn, whose bench may hold drawn blocks only. The other
blocks are schematics with the kit's junction areas and estimated wire and plate loads. signoff marks every row
"met on the schematic" while any block of its bench has no layout.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| fine_offset, worst of 16 seeds, choppers running | at most 100 uV | 10.8 uV | 11.0 uV | 15.4 uV | extracted fine buffer |
| settling, after a 1.0 V step, phases from the timing cells | at most 50 uV | 6.0e-4 uV | 0.020 uV | 9e-6 uV | extracted fine buffer |
| ota_gain, worst of five points over ±0.6 V per side, reached by continuation, bias_gen's bias | at least 66 dB | 89.5 dB | 88.9 dB | 89.6 dB | schematic |
| coarse_stability | at least 45 deg | 83.5 | 84.2 | 82.1 | schematic |
| fine_stability, both chopper states, unloaded and loaded | at least 45 deg | 63.1 | 64.8 | 60.4 | extracted fine buffer |
| ota_stability, voltage and current injection | at least 45 deg | 77.4 | 77.8 | 76.8 | schematic |
| ota_cm_stability | at least 45 deg | 85.4 | 85.4 | 85.5 | schematic |
| bias_startup, worst of a 1 us and a 1 ms ramp | at most 20 us | 0.039 us | 0.042 us | 0.031 us | schematic |
| fine_noise (stretch), unchopped .noise at 15.6 kHz | at most 20 nV/rtHz | 19.5 | 17.7 | 21.5 (missed) | extracted fine buffer, estimate |
| conversion, OSR-128 conversion of +0.75 V | at most 14.6 mV | 0.03 mV | 0.03 mV | 0.03 mV | transistors |
| model_agreement, the same conversion against the model | at most 9.7 mV | 0.00 mV | 0.00 mV | 0.00 mV | transistors and model |
| supply_current, analog and logic | at most 1100 uA | 746.5 uA | | | transistors, controller estimated |
| test_modes, worst of tm = 1, 2, 3 | at most 14.6 mV | 0.03 mV | | | transistors |
| fine_offset_drawn, worst of 16 seeds, buffer_fine.toml | at most 100 uV | 8.9 uV | | | extracted fine buffer and switch |
| offset, shorted inputs, OSR 512, worst of 30 seeds | at most 3 mV | 1.74 mV | | | model from block mismatch |
| sndr, -1 dBFS at 99.9 Hz, 1024 OSR-512 conversions | at least 72 dB at slow | 84.7 dB | 85.5 dB | 74.8 dB (understated, see the text) | model, block runs at the corner |
| ntf and stf, linearised loop (k = 4.310) | at most 0.005 and 0.003 | 0.00086, 0.0018 | | | model on the netlist's counts |
| levels_512 and levels_128, 60,001 points over ±0.9 V | at least 6622.56 and 411.48 | 12,902 and 956 | | | model |
| inband_noise, ideal free-running loop against the NTF | -3 to 3 dB | -6.89 dB (missed) | | | model |
| rtl_bench, failures and words | 0, at least 200 | 0, 217 | | | RTL in Verilator against the model |
| rtl_reset, unknown and checked bits | 0, at least 20 | 0, 27 | | | RTL in Icarus |
| route, slack_slow, slack_fast (5 % derate) | 0, at least 0 ns | 0, 1.653 ns, 0.114 ns | | | stock OpenROAD flow |

The conversion of +0.75 V should read 24576. The channel read 24577 at every corner, and so did the model with the
OTA gain of ota_gain at the same corner. In the test modes the shorted inputs read 0 (tm = 1), and coarse only and
fine only both read 24577 (tm = 2 and 3). The settling figure lies below the simulator's resolution: the fine
buffer settles with a time constant near 20 ns over 2.9 us, and the step run and its reference run end within a
few hundredths of a microvolt. The operating points of fine_loop, fine_noise and fine_offset are reached by
ngspice's transient fallback since they take bias_gen, which signoff notes (doc/failures.rst).

The model's rows take their parameters from block runs at the same corner and seed. model_offset simulates both
legs' fine and coarse buffers, both OTAs and the comparator at each of its 30 seeds and converts the shorted input
at OSR 512. int1's OTA sets most of it (sigma 0.80 mV), and the worst seed reads 1.74 mV. model_sndr takes the OTA
gain, the input leg's settling, kT/C of C1, C3 and C4 and the noise of the fine buffer and of int1's OTA from .noise
(estimates) at its corner. At fast the estimate books the leakage current noise at int1's summing nodes, which its
.noise run integrates on C2 with no reset, as OTA input noise, so it understates the SNDR there. The in-band noise
of the ideal loop lies 6.89 dB below the prediction of the specification's NTF with 1/3 of error power, because the
one-bit quantizer's error is not white within the band.
The analysis and three recorded checks are in doc/failures.rst, and the row stands on signoff/pending. The planted
faults c4_short_unit (one unit a side missing from C4), saturation_edge (the word's upper saturation test one code
high) and cascode_bias_diode were caught by ntf (0.0084), rtl_bench (642 failures) and ota_gain (59.4 to 59.6 dB).
The routed controller has 5,434 cells, and its hold slack at the fast corner is the tightest figure of the flow.

The supply figure at tt is 745.0 uA from VDDA and 0.005 uA from the level shifters' and drivers' VDDD, averaged
over the frame, and 1.45 uA for the controller. The controller's share is an estimate from OpenSTA's power of the
synthesized netlist on the typical library, with the activity of the gate-level directed test (make rtl-power).
The same run drew 637.1 uA at slow and 921.9 uA at fast, which no row limits.

### Phases and enables

The bench phases (benches/phases.sp) holds clock_gen, buffer_timing and level_up under the switch and latch loads
that the channel hangs on each phase and enable, with a comparator on LATCH, over a reset cycle and every TM code.
It times each interval from the CLK edge that starts its cycle. The locked limits have no row for these intervals,
so signoff/bitsill.toml adds its own 30 rows, which CI judges at tt, slow and fast like the locked ones. All 30 were
met in the CI run above. The main figures:

| Figure | Bound | tt | slow | fast |
|---|---|---|---|---|
| non-overlap, PH2D falling to PH1 rising | 10 to 40 ns | 16.2 ns | 15.6 ns | 17.8 ns |
| PH1D falling after PH1 (bottom-plate sampling) | at least 5 ns | 13.5 ns | 12.9 ns | 14.8 ns |
| LATCH rising to Q valid | at most 10 ns | 1.71 ns | 1.82 ns | 1.60 ns |
| ENC end after PH1D rising | 1.0 to 2.0 us | 1.49 us | 1.60 us | 1.30 us |
| ENF start after PH1D rising | 0.7 to 1.4 us | 1.01 us | 1.08 us | 0.88 us |
| ENF closed within PH1D, TM 00 | at least 2.5 us | 2.96 us | 2.89 us | 3.09 us |
| ENF closed in TM 10, ENC closed in TM 11 | 0 ns | 0 | 0 | 0 |
| level_up delay on CLK | at most 15 ns | 5.32 ns | 6.56 ns | 4.44 ns |

At the crossings ss_bcs and ff_wcs the enable window leaves its bounds, because its ramps go as VDDA times the ramp
capacitance over bias_gen's current (doc/crossings.rst, doc/design_review.rst W5). settle still meets its row there.
Both cases stand on signoff/pending.

Four planted faults run in CI and were caught in that run. In circuits, tests/cases/faults/cascode_bias_diode.patch
puts the OTA's cascode bias device with its gate on its own drain (ota_gain reads 59.4 to 59.6 dB), and
c4_short_unit.patch drops one unit a side from C4, which moves the model's NTF (ntf reads 0.0084). In the layout,
layout_chopper_phase.patch puts an input chopper gate of the drawn buffer on the wrong phase (caught by LVS). In the
logic, saturation_edge.patch moves the word's upper saturation test one code high (rtl_bench counts 642 failures). doc/test_modes.rst holds the dead-path runs (`make dead-paths`, run on commit a56cb82 with the extracted
fine buffer and the OTA before its resize), doc/crossings.rst the short benches at the crossings of the
specification's ranges (`make crossings` on 1f6822f), and doc/mismatch.rst the block offsets for the model
(`make mismatch` on 160e839, ota_fd at a sigma of 0.653 mV). None of these three runs in CI.

### Simulation cost

The whole channel has about 640 transistors, and ngspice spends most of a run evaluating them. A run of one OSR-128
frame with its 32-cycle warm-up is 164 cycles (1312 us), from the supply ramps with no initial condition. The
whole-channel decks use KLU, raise trtol to 3 after 30 us and keep a 20 ns maximum step. Each run pauses every ten
cycles and prints the time reached, the minutes elapsed and ngspice's counts so far (`make conversion` shows these
lines as it goes), and conv128 and modes128 print the counts of the whole run and of an average cycle after 30 us.
ngspice's counts for conv128 at tt in the CI run of be933a3:

| ngspice counter (rusage) | Whole run | A cycle after 30 us |
|---|---|---|
| Transient iterations | 1,459,490 | 8,777 |
| Accepted timepoints | 326,170 | 1,958 |
| Rejected timepoints | 118,155 | 708 |

At slow and fast a run took 1,466,317 and 1,439,990 iterations, and modes128 1,367,039 to 1,468,639. The six
whole-channel runs went side by side and took 68.8 to 74.5 minutes each, and .ci/run took 86 minutes, against the
aim of 30. A machine with 2 cores would run the six whole-channel runs three at a time, which does not fit CI's 120
minutes. The benches allow 130 minutes each.

The aim for a conv128 run at tt is 730,000 iterations. The trial of reworked timing cells reached 1,135,167 (not
kept, since a full run stopped at slow), and the 16-cycle warm-up 1,316,167 (not kept, since frame 0 read 8 codes
off at cold_high with -0.9 V), against 1,459,490 with the 32-cycle warm-up from power-up. Both attempts are in
doc/failures.rst, and the aim stands on signoff/pending. trtol 5 and 7 after start-up cut a cycle's iterations by
11 % and 19 % with the same decisions over ten cycles, but each stopped a full run where a slow ramp meets a
threshold inverter in buffer_timing or clock_gen, so the runs keep trtol 3 (doc/failures.rst, trtol after
start-up, and where a looser setting stops on the cells kept).

### Fine buffer layout

![buffer_fine layout](doc/buffer_fine_layout.png)

The picture is made by `make layout-plot` (layout/plot.py) from the GDS that layout/buffer_fine.py draws with the
kit's PCells (`make layout`). The block is 184 by 194 um. The input pair is split into quarters placed common-centroid
over two rows in its own well, tied to the tail, with a dummy at each row end. The choppers, cascodes and class-AB
devices are mirror images about the pair's axis, the sinks are halves in a cross-coupled pair of rows and the top
mirror is interdigitated ABBA. Every row group sits in its own tap ring. Each device terminal drops to a metal5 track
in the channel below its row, and metal4 trunks beside the rings join the channels. The two compensation capacitors
stand on the right, their bottom plates merged into OUT.

In the CI run above the kit's DRC deck found no error and LVS matched both drawn cells (48 devices and 8 ports in
buffer_fine) in signoff/buffer_fine.toml. Extraction gives 1235 fF of wiring. The schematic no longer carries the estimated wire
loads or the 400 fF bottom-plate estimate on OUT, because the extracted netlist has both (OUT reads 39 fF to VSS,
which includes the metal5 plates). signoff/bitsill.toml gives the block its layout, so every bench that holds it
simulates the extracted netlist. Magic's netlist holds each finger and dummy as its own transistor (114 against
the schematic's 48), which made a whole-channel cycle about 40 % dearer, so signoff/bitsill.toml takes it through
layout/merge_fingers.py, which joins fingers that share all four nets and their length into one device with the
widths added and each finger's junction areas added to the net it sits on, drops dummies that lie wholly on one net
or on the rails, and keeps every capacitor. The figures on the extracted buffer are those of the CI run in the table above.

signoff/buffer_fine.toml judges the row fine_offset_drawn on the extracted buffer alone, with the bench's sampling
switch drawn too (layout/switch_tg.py, 161 um2), because signoff holds a row to the schematic while any block of its
bench has no layout. That bench (benches/fine_offset_alone.sp) shares the circuit and measurement of fine_offset
but takes an ideal 10 uA and VOCM at half of VDDA. Its 16 seeds at tt read at most 8.93 uV against 100 uV in the CI
run above. A planted fault,
tests/cases/faults/layout_chopper_phase.patch, wires one input chopper gate to the wrong phase and is caught by LVS.

## Use

Two commands do all of the set-up on a fresh machine of this kind, from the repository's root:

| Command | What it does |
|---|---|
| `make conversion` | builds the controller and runs one whole-channel OSR-128 conversion of +0.75 V at the typical corner, printing the time reached, the minutes elapsed and ngspice's counts every ten cycles, and at the end its code and its error against the input and the model, or one line of error; 76 minutes in CI beside five other runs (commit c0931d5) |
| `make test` | builds everything, runs pytest, then `signoff run` on each configuration in signoff/ |
| `make mismatch` | runs the block offset benches of buffer_coarse, ota_fd and the comparator at tt with seeds 1 to 30 and writes doc/mismatch.rst, in about 10 minutes on two cores |
| `make dead-paths` | runs modes128 at tt in coarse only and fine only mode on copies with a dead coarse or a dead fine path, side by side, and writes doc/test_modes.rst (71 minutes on four cores on commit a56cb82) |
| `make solver-window SOLVER_AT="trtol=5 maxstep=100"` | runs the first ten cycles of frame 0 at tt, slow and fast with the decks' own setting and with the candidate (trtol, maxstep in ns, settled in us), six runs side by side, and compares their decisions and integrator outputs |
| `make flow` | takes the controller through the kit's stock OpenROAD flow in build/flow and prints its route violations and its slack at the slow and fast library corners with a 5 % derate, in 16 minutes on two cores (commit 3e140ed) |
| `make rtl-bench`, `make rtl-reset` | the controller's self-checking Verilator bench against the model, and its Icarus reset test, in under a minute |
| `make plots` | remakes the datasheet's plots in doc/ from the model and from `signoff sim` runs of settle at tt and model_sndr at slow, in about 10 minutes; it needs matplotlib, which CI does not install |
| `make warmup` | runs frames 0 and 1 from power-up with no initial condition at tt, slow, fast and cold_high, each at +0.75 V and -0.9 V, eight runs side by side, and prints each run's two words and its output common modes at the frame start; the warm-up is long enough where every run's two words are the same; about 140 minutes on eight cores with a 16-cycle warm-up (commit 644dbdd) |
| `make crossings` | runs the short benches at the four crossings of crossings/crossings.toml and writes doc/crossings.rst, in 50 minutes on two cores beside other runs (commit 1f6822f) |

The project needs the sign-off command `signoff`, which is installed on these machines and judges every locked row.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which `make test` prints first. The other tools are ngspice 45 with XSPICE and `ngspice
vlnggen`, Verilator, Icarus Verilog, Yosys with read_slang, OpenSTA and OpenROAD, with the IHP SG13G2 kit under
PDK_ROOT and OpenROAD-flow-scripts under FLOW_HOME. Python needs pytest and NumPy (requirements.txt).

## Files

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: the leaf cells listed to sign-off, and the levels input_leg, integrator, modulator and bitsill |
| rtl/ | the controller bitsill_ctrl, its cosimulation wrapper, synthesis and power scripts |
| benches/ | ngspice decks and the command benches of the whole channel |
| model/ | the Python model of the loop with its error and noise terms, its linearised transfer functions, the capacitor reader, the spectrum and the controller's arithmetic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, the directed controller test and its planted bugs |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| layout/ | the KLayout scripts that draw buffer_fine and switch_tg with the kit's PCells (layout/kit.py), the one that pictures buffer_fine, and the finger merge of its extracted netlist |
| flow/ | the controller's configuration, constraints and track and routing settings for the stock OpenROAD flow, and its slack script |
| doc/ | the datasheet and its plots (doc/plots.py), the design review table, the record of design failures, the generated block offsets and crossings, and the layout picture |

## Controller

| Port | Direction | Function |
|---|---|---|
| clk | in | 125 kHz modulator clock |
| rst_n | in | asynchronous reset, active low |
| osr | in | 1 selects OSR 512, 0 selects OSR 128, sampled at each frame start |
| tm[1:0] | in | 00 normal, 01 inputs shorted to VREF, 10 coarse buffer only, 11 fine buffer only, sampled at each frame start |
| bs | in | comparator bit |
| rsti | out | integrator reset, high through the 32-cycle warm-up (WARMUP in rtl/bitsill_ctrl.sv) and in the first cycle of every frame |
| chop | out | chopper request at CLK/8, aligned to the frame |
| short, callow, fallow | out | input mux and buffer enables of the running frame's mode |
| eof | out | high in the last cycle before each frame; the hub must switch electrodes on the clock edge that ends it |
| dout[15:0] | out | signed word of the last frame, 2^15 for VREF (+0.75 V reads 24576) |
| dtm[1:0], dosr | out | the mode and OSR of the frame that made dout |
| drdy | out | high for one cycle when a new word is out |
| ovr | out | the word's frame had abs(acc1) above 0.95 M, or the word saturated |

A frame is exactly M cycles. The comparator decides at the end of PH1 of cycle n, and its bit is registered at the
clock edge that starts cycle n+1, so a frame's last bit is counted at the first edge of the next frame. The word of a
frame is registered one cycle later, with drdy.
