# creeptune: place and route the test block with OpenROAD (one thread).
# Inputs from the environment: CT_TECH_LEF CT_LEF CT_LIBS (space-separated, may be
# empty) CT_VERILOG CT_TOP CT_OUT (folder) CT_TAP CT_FILLS CT_TAP_DIST
set out $::env(CT_OUT)
set_thread_count 1
read_lef $::env(CT_TECH_LEF)
read_lef $::env(CT_LEF)
foreach lib $::env(CT_LIBS) { read_liberty $lib }
read_verilog $::env(CT_VERILOG)
link_design $::env(CT_TOP)

initialize_floorplan -site ct_site -utilization 30 -aspect_ratio 1.0 -core_space {5.04 5.04 2.4 2.4}
source $::env(CT_TRACKS)
place_pins -hor_layers Metal3 -ver_layers Metal2

tapcell -tapcell_master $::env(CT_TAP) -endcap_master $::env(CT_TAP) -distance $::env(CT_TAP_DIST)

# supplies: Metal1 rails by abutment (followpins) and Metal4 straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
# vertical Metal4 straps join the rails of every row (each VDD rail is the tie
# of its rows' NWell, so rails left apart would float NWell islands)
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch 12.0 -offset 2.0
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# bias nets: ordinary signal nets, never buffered or resized
set_dont_touch [get_nets {VBN VBP}]

global_placement -skip_initial_place -density 0.7
detailed_placement
check_placement -verbose
filler_placement $::env(CT_FILLS)
check_placement -verbose

global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 0
set nviol [detailed_route_num_drvs]
puts "CT_ROUTE_DRVS $nviol"

write_def $out/block.def
write_verilog $out/block.v
write_verilog -include_pwr_gnd $out/block_pwr.v
write_cdl -include_fillers -masters $::env(CT_CDL) $out/block.cdl
report_design_area
puts "CT_DONE"
