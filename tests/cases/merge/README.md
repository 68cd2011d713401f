# Netlists for the finger merge

These netlists are written by hand as inputs to tests/test_merge.py, in the form of Magic's extraction of
buffer_fine. They are not produced by an extraction.

fingers.spice holds three fingers of one input device of length 2 um, the second with drain and source swapped, a
fourth finger on the same nets with a length of 4 um, a dummy on each rail, a dummy with every terminal on the tail
and a capacitor. Each of the others is that netlist with one line spoiled, and layout/merge_fingers.py
must stop on it:

| file | spoiled line |
|---|---|
| garbled.spice | a source perimeter without its value |
| three_nets.spice | a finger without its bulk |
| multiplier.spice | a finger with a multiplier, which the merge would lose |
