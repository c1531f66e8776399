# OpenSTA check of one creeptune Liberty file:
#   CT_LIB=views/lib/creeptune_typ_1p20V_25C.lib sta -no_init -exit tests/cases/liberty_sta.tcl
# Reads the Liberty and liberty_top.v, constrains the differential input pair
# and reports the worst path through both csinv stages, then the checks of the
# C2MOS latch u3 (clock clk on CLK; clkb is CLKB = !CLK, no arcs).
set here [file dirname [info script]]
read_liberty $::env(CT_LIB)
read_verilog [file join $here liberty_top.v]
link_design ct_liberty_top
create_clock -name vclk -period 20
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 0 -clock vclk [get_ports {inp inn}]
set_input_transition 0.1 [get_ports {inp inn clk clkb}]
set_output_delay 0 -clock vclk [get_ports {outp outn}]
set_output_delay 0 -clock clk [get_ports {qp qn}]
set_load 10 [get_ports {outp outn qp qn}]
report_checks -path_delay max -to [get_ports {outp outn}] -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -to [get_ports {outp outn}] -digits 4
report_checks -path_delay max -to [get_pins u3/A] -digits 4
report_checks -path_delay min -to [get_pins u3/A] -digits 4
report_checks -path_delay max -from [get_pins u3/CLK] -digits 4
