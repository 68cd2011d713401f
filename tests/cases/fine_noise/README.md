# Noise results for the fine_noise post script

Every file here is written by hand as an input to tests/test_fine_noise.py. None is the output of a simulation.

cells.spice holds a buffer_fine with two input pair devices (one with drain and source swapped), a device of the other
side, a closed and an open chopper switch, and a bias_gen with a device named like the first pair device. noise.raw is
an ascii ngspice raw file of one noise point for that netlist. Its total input noise is 20 nV/rtHz and the output
noise is 10 nV/rtHz, of which the source resistor gives 6 nV/rtHz, so the buffer's input noise is
20 * sqrt(1 - 0.6^2) = 16 nV/rtHz. The pair devices give 3 and 4 nV/rtHz at the output, so 10 nV/rtHz at the input.

The other raw files are noise.raw with one value changed or removed:

| file | change | expected |
|---|---|---|
| negative.raw | negative thermal noise on a pair device | exit 1 |
| closed_switch.raw | no thermal noise on the closed switch | exit 1 |
| source_share.raw | source resistor above the total output noise | exit 1 |
| garbled.raw | a value that is not a number | stops with a message |
| truncated.raw | the last value missing | stops with a message |
