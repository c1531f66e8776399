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

# supplies: Metal1 rails by abutment (followpins), joined at both ends by a
# Metal4/Metal5 core ring
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
# the ring's vertical Metal4 joins the rails of every row (each VDD rail is the
# tie of its rows' NWell, so rails left apart would float NWell islands).  The
# rail-to-Metal4 via stacks sit in the ring, outside the rows: inside a row
# they would land on the select-bus Metal2 pads of the tap multiplexers and
# PDLs, which reach 0.27 um from the cell edge (Mn.b)
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths {0.6 0.6} -spacings {0.6 0.6} \
    -core_offsets {0.3 0.3}
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# bias nets: ordinary signal nets, never buffered or resized
set_dont_touch [get_nets {VBN VBP}]

source [file join [file dirname [info script]] place_route.tcl]
