# Place, fill, route and write a block (sourced by block.tcl and
# mixed_block.tcl after their floorplan, power and bias settings): the DEF is
# written before any parasitic extraction (OpenRCX drops the router's
# min-area patches).  Needs $out, CT_FILLS and CT_CDL.
global_placement -skip_initial_place -density 0.7
detailed_placement
check_placement -verbose
filler_placement $::env(CT_FILLS)
check_placement -verbose
# the placement alone (diagnosis when routing fails; the checks read the routed DEF)
write_def $out/placed.def

global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 1
set nviol [detailed_route_num_drvs]
puts "CT_ROUTE_DRVS $nviol"

# the DEF before any parasitic extraction (OpenRCX drops min-area patches)
write_def $out/block.def
write_verilog $out/block.v
write_verilog -include_pwr_gnd $out/block_pwr.v
write_cdl -include_fillers -masters $::env(CT_CDL) $out/block.cdl
report_design_area
puts "CT_DONE"
