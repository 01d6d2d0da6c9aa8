# Placement and fill

source flow/routed/config.tcl
source flow/routed/common.tcl

read_db $build_dir/1_floorplan.odb
set block [ord::get_db_block]

# Place the pins, then the logic slices between the ties
# Every net of the crossing joins one slice to one pin, so the placer needs the pins placed to pull on anything.
set ties [llength [lsearch -all -regexp [master_names $block] "^($end_cell|$tap_cell)\$"]]
step "placing [expr {[llength [$block getInsts]] - $ties}] logic slices between $ties tie slices"
place_pins -hor_layers [lindex $pin_layers 0] -ver_layers [lindex $pin_layers 1]
set_placement_padding -global -right $padding
global_placement -density $utilisation
place_pins -hor_layers [lindex $pin_layers 0] -ver_layers [lindex $pin_layers 1]
detailed_placement
check_placement -verbose

# Fill every gap, so that the VDDH track and both wells run unbroken
filler_placement $fill_cells
check_placement -verbose
set empty [row_gaps $block]
if {$empty ne ""} {
    error "rows left unfilled: $empty"
}
set fills [llength [lsearch -all -regexp [master_names $block] "^([join $fill_cells |])\$"]]
step "filled every row with $fills fill slices"

write_db $build_dir/2_place.odb
step "wrote $build_dir/2_place.odb"
