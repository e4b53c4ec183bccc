# ts33_block on ts33 rows: floorplan, taps, supplies, placement, fill and routing
# openroad -exit block/flow.tcl, from the project's root

set out build/block
file mkdir $out
set row_height 7.56

# rows, core width and margins (um)
set rows 7
set core_width 57.6
# margins keep the core on the site grid: 14 sites across, one row high
set margin_x 6.72
set margin_y 7.56
# tapcell staggers taps between rows, so interior rows get taps at twice this distance
set tap_distance 18.0

set_thread_count 1
read_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/ts33_site.lef
foreach lef [lsort [glob build/lef/ts33_*.lef]] {
    read_lef $lef
}
read_liberty build/lib/ts33_typ_1p2V_3p3V_25C.lib
read_verilog block/ts33_block.v
link_design ts33_block

# floorplan
set core_height [expr {$rows * $row_height}]
set die [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]]
set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
initialize_floorplan -die_area $die -core_area $core -site ts33_site
make_tracks

# end caps and taps
tapcell -distance $tap_distance -tapcell_master ts33_tap -endcap_master ts33_tap

# supplies
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL

define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -nets {VDDH VSS}
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 14.4 -offset 5.76 -nets {VDDH VSS}
add_pdn_stripe -grid grid -layer Metal5 -width 1.0 -pitch 10.08 -offset 2.52 -nets {VDDH VSS VDDL} \
    -extend_to_boundary

# VDDL reaches the cells only through their abutted Metal2 rails, so a stripe
# over each end-cap column joins every row's rail at both ends. Without
# -extend_to_boundary pdngen trims the stripe to its outermost via.
add_pdn_stripe -grid grid -layer Metal2 -width 0.44 -nets VDDL \
    -offset 0.96 -pitch [expr {$core_width - 1.92}] \
    -number_of_straps 2 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
add_pdn_connect -grid grid -layers {Metal2 Metal5}
pdngen

# pins, placement and fill
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.5
detailed_placement
filler_placement {ts33_fill_8 ts33_fill_4 ts33_fill_2 ts33_fill_1}
check_placement -verbose

# routing
global_route
detailed_route -or_seed 1 -verbose 0
write_def $out/ts33_block.def
write_db $out/ts33_block.odb
write_verilog $out/ts33_block.v
