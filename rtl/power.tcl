read_liberty $env(RTL_LIBERTY)
read_verilog build/rtl/bitsill_ctrl.v
link_design bitsill_ctrl

create_clock -name clk -period 8000 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# activity from the zero-delay gate simulation, so glitches are not counted
read_vcd -scope tb_frame/dut $env(RTL_VCD)

# a garbled or foreign activity file annotates nothing and would still print a power
with_output_to_variable annotation { report_activity_annotation }
if {![regexp {vcd\s+(\d+)} $annotation -> annotated] || ![regexp {unannotated\s+(\d+)} $annotation -> missing]
    || $annotated == 0 || $missing != 0} {
  puts stderr "activity file leaves pins unannotated:\n$annotation"
  exit 1
}

report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "ctrl_power_uw = %.4f" [expr {$total * 1e6}]]
puts [format "ctrl_ua = %.4f" [expr {$total / 1.2 * 1e6}]]
