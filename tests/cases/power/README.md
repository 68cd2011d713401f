# Activity files for the power estimate

Both files are written by hand as inputs to tests/test_power.py, not produced by a simulation. garbled.vcd is one
line of text that no VCD reader can parse, and wrong_scope.vcd is a valid VCD whose only scope is not the
controller's, so it annotates no pin. rtl/power.tcl must fail on each.
