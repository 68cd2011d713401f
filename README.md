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

## Results

RESULTS_TABLE

## Use

Two commands do all of the set-up on a fresh machine of this kind, from the repository's root:

| Command | What it does |
|---|---|
| `make conversion` | builds the controller and runs one whole-channel OSR-128 conversion of +0.75 V at the typical corner, printing its code and its error against the input and the model |
| `make test` | builds everything, runs pytest, then `signoff run` on each configuration in signoff/ |

The project needs the sign-off command `signoff`, which is installed on these machines and judges every locked row.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which `make test` prints first. The other tools are ngspice 45 with XSPICE and `ngspice
vlnggen`, Verilator, Icarus Verilog, Yosys with read_slang, and OpenSTA, with the IHP SG13G2 kit under PDK_ROOT.
Python needs pytest (requirements.txt).

## Files

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: the leaf cells listed to sign-off, and the levels input_leg, integrator, modulator and bitsill |
| rtl/ | the controller bitsill_ctrl, its cosimulation wrapper, synthesis and power scripts |
| benches/ | ngspice decks and the command benches of the whole channel |
| model/ | the Python model of the loop and of the controller's arithmetic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, the directed controller test and its planted bugs |
| doc/ | the design review table and the record of design failures |

## Controller

| Port | Direction | Function |
|---|---|---|
| clk | in | 125 kHz modulator clock |
| rst_n | in | asynchronous reset, active low |
| osr | in | 1 selects OSR 512, 0 selects OSR 128, sampled at each frame start |
| tm[1:0] | in | 00 normal, 01 inputs shorted to VREF, 10 coarse buffer only, 11 fine buffer only, sampled at each frame start |
| bs | in | comparator bit |
| rsti | out | integrator reset, high through the 32-cycle warm-up and in the first cycle of every frame |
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
