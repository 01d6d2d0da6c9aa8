# Floorplan, ties, pins and supplies

source flow/routed/config.tcl
source flow/routed/common.tcl
source flow/routed/ties.tcl

# Read the slices and the crossing
step "reading the kit's technology LEF, the slices' LEF and $build_dir/$design.v"
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    if {$lef ne $site_lef} { read_lef $lef }
}
read_verilog $build_dir/$design.v
link_design $design
set block [ord::get_db_block]

# Size the rows from the logic slices
set logic 0.0
set widest 0.0
foreach inst [$block getInsts] {
    set width [dbu_to_um [[$inst getMaster] getWidth]]
    set logic [expr {$logic + $width}]
    set widest [expr {max($widest, $width)}]
}
lassign [site_size $site] site_width row_height
set end_width [master_width $end_cell]
set tap_width [master_width $tap_cell]
set per_row [expr {max($logic / $rows / $utilisation, $widest)}]
set length [expr {2 * $end_width + $per_row}]
while {1} {
    set taps [llength [tap_positions 0 $length $end_width $tap_width $site_width $tap_pitch]]
    set wanted [expr {ceil((2 * $end_width + $per_row + $taps * $tap_width) / $site_width - 1e-6) * $site_width}]
    if {abs($wanted - $length) < 1e-6} { break }
    set length $wanted
}

step [format "%d rows of %.2f um for %d logic slices" $rows $length [llength [$block getInsts]]]

# Lay the rows, mirrored every other one
# The outer rails straddle the die edge, as they do in any row of the kit's cells.
set area [list 0 0 $length [expr {$rows * $row_height}]]
initialize_floorplan -site $site -die_area $area -core_area $area
if {[llength [$block getRows]] != $rows} {
    error "the floorplan has [llength [$block getRows]] rows, not $rows"
}

# Put vertical tracks on the slices' pin grid and horizontal ones on the Metal1 pitch, which divides the row
set across [dbu_to_um [[[ord::get_db_tech] findLayer Metal1] getPitch]]
foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset 0 -x_pitch $site_width -y_offset 0 -y_pitch $across
}

# Place the end slices and the taps of every row
# A mirrored row turns its slices upside down, and a right end faces the other way.
set turns {R0 {R0 MY} MX {MX R180}}
set row_index 0
foreach row [$block getRows] {
    lassign [$row getOrigin] x y
    set x [dbu_to_um $x]
    set y [dbu_to_um $y]
    set orient [$row getOrient]
    lassign [dict get $turns $orient] left right
    set row_length [expr {[$row getSiteCount] * $site_width}]
    set edges [tap_positions $x $row_length $end_width $tap_width $site_width $tap_pitch]
    place_inst -name end_${row_index}_left -cell $end_cell -location [list $x $y] -orientation $left -status FIRM
    place_inst -name end_${row_index}_right -cell $end_cell -location [list [expr {$x + $row_length - $end_width}] $y] \
        -orientation $right -status FIRM
    set tap_index 0
    foreach edge $edges {
        place_inst -name tap_${row_index}_$tap_index -cell $tap_cell -location [list $edge $y] -orientation $orient -status FIRM
        incr tap_index
    }
    step "row $row_index ($orient): end slices at both ends, tap slices at x = [join $edges {, }]"
    incr row_index
}

# Tie the supplies and the well ports
add_global_connection -net VSS -pin_pattern {^(VSS|VSUB)$} -ground
add_global_connection -net VDDL -pin_pattern {^(VDDL|VNWL)$} -power
add_global_connection -net VDDH -pin_pattern {^(VDDH|VNWH)$} -power
global_connect

# Draw the follow-pin rails and join them by stripes in both end columns
set_voltage_domain -name CORE -power VDDL -ground VSS
define_pdn_grid -name rails -voltage_domains CORE -pins Metal2
add_pdn_stripe -grid rails -layer Metal1 -width $rail_width -followpins
foreach {net x} $stripe_x {
    add_pdn_stripe -grid rails -layer Metal2 -width $stripe_width -nets $net -extend_to_boundary \
        -offset $x -pitch [expr {$length - 2 * $x}] -number_of_straps 2
}
add_pdn_connect -grid rails -layers {Metal1 Metal2}
pdngen

# Give VDDH a block pin on the strap of the first row's left end slice
set end [$block findInst end_0_left]
set strap {}
foreach mpin [[[$end getMaster] findMTerm VDDH] getMPins] {
    foreach shape [$mpin getGeometry] {
        if {[[$shape getTechLayer] getName] eq "Metal2"} {
            set strap [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
        }
    }
}
if {$strap eq "" || [$end getOrient] ne "R0"} {
    error "the first row's left end slice has no Metal2 VDDH strap to pin"
}
lassign [$end getOrigin] origin_x origin_y
lassign $strap x1 y1 x2 y2
set vddh [$block findNet VDDH]
set pin [odb::dbBPin_create [odb::dbBTerm_create $vddh VDDH]]
odb::dbBox_create $pin [[ord::get_db_tech] findLayer Metal2] \
    [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]
$pin setPlacementStatus FIRM
[$block findBTerm VDDH] setSigType POWER
[$block findBTerm VDDH] setIoType INOUT
[$block findBTerm VDDH] setSpecial

write_db $build_dir/1_floorplan.odb
write_def $build_dir/1_floorplan.def
step "wrote $build_dir/1_floorplan.odb"
