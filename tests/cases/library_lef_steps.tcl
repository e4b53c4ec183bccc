# Floorplan and placement of library_lef_cells after the views are read and linked, for
# library_lef_place.tcl and library_lef_place.py; prints every instance as placed

set_thread_count 1
initialize_floorplan -site ts33_site -die_area {0 0 44.16 45.36} -core_area {7.68 7.56 36.48 37.80}
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2

# The fill is placed first, side by side from the left end of the first row, and
# locked, because detailed_placement warns of any filler that is not (DPL-0037)
set block [ord::get_db_block]
set row [lindex [$block getRows] 0]
lassign [$row getOrigin] x y
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_SPACER"} {
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus LOCKED
        incr x [[$inst getMaster] getWidth]
    }
}

# placement
global_placement -skip_io -density 0.5
detailed_placement
check_placement -verbose

foreach inst [$block getInsts] {
    puts "library_lef: [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus] [$inst getLocation]"
}
