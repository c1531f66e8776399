# creeptune: place and route the mixed block (kit cells and our v2 cells in the
# same rows) with OpenROAD, one thread.  No hand-made floorplan: the kit's
# CoreSite and our ct_site2 (both 0.48 x 3.78 um) give one row of each site at
# every row y, and the placer interleaves the cells of both.
# Inputs from the environment: CT_TECH_LEF CT_KIT_LEF CT_LEF CT_LIBS (kit first:
# its units are the SDC's) CT_VERILOG CT_TOP CT_SDC (its CT_MB_* values)
# CT_OUT (folder) CT_SITE CT_ADDITIONAL_SITES CT_FILLS CT_BIAS_NETS
# CT_TRACKS CT_CDL (the masters' CDL for write_cdl)
set out $::env(CT_OUT)
set_thread_count 1
read_lef $::env(CT_TECH_LEF)
read_lef $::env(CT_KIT_LEF)
read_lef $::env(CT_LEF)
foreach lib $::env(CT_LIBS) { read_liberty $lib }
read_verilog $::env(CT_VERILOG)
link_design $::env(CT_TOP)
read_sdc $::env(CT_SDC)

initialize_floorplan -site $::env(CT_SITE) -additional_sites $::env(CT_ADDITIONAL_SITES) \
    -utilization 30 -aspect_ratio 1.0 -core_space {3.78 3.78 2.4 2.4}
# Metal1/3/5 on the tech LEF's 0.42 pitch (our bias tracks and pins sit on
# it), Metal2/4 on 0.48
source $::env(CT_TRACKS)
place_pins -hor_layers Metal3 -ver_layers Metal2

# supplies: Metal1 rails (0.44, the kit's) by abutment, joined at both ends by
# a Metal4/Metal5 core ring.  Both kinds of cell carry their own substrate and
# NWell ties: no tap cells.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths {0.6 0.6} -spacings {0.6 0.6} \
    -core_offsets {0.3 0.3}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# bias nets: ordinary signal nets, never buffered or resized
set_dont_touch [get_nets $::env(CT_BIAS_NETS)]
source [file join [file dirname [info script]] place_route.tcl]
