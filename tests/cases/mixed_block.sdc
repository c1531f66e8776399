# Constraints of tests/cases/mixed_block.v.  The numbers live in one place,
# creeptune/spec.py (MIXED_BLOCK); creeptune.mixblock passes them in as the
# environment variables below (ns and pF: read the kit's Liberty first).
set clk_port $::env(CT_MB_CLOCK_PORT)
create_clock -name clk -period $::env(CT_MB_CLOCK_PERIOD) [get_ports $clk_port]

set static_ports $::env(CT_MB_STATIC_PORTS)
set data_in [list]
foreach p [get_ports -quiet *] {
  set n [get_full_name $p]
  if {[get_property $p direction] == "input" && $n != $clk_port && [lsearch $static_ports $n] < 0} {
    lappend data_in $p
  }
}
set_input_delay $::env(CT_MB_INPUT_DELAY) -clock clk $data_in
set_output_delay $::env(CT_MB_OUTPUT_DELAY) -clock clk [all_outputs]
set_input_transition $::env(CT_MB_INPUT_TRANSITION) [all_inputs]
set_load $::env(CT_MB_LOAD) [all_outputs]

# bias: static, never timed
set_false_path -from [get_ports $static_ports]
