# Routed block settings

# The environment's PDK names another kit
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

set design iface_routed
set build_dir build/routed
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site_lef lef/iface_site.lef
set cell_lefs [lsort [glob lef/iface_*.lef]]

# Rows and their share of logic
# Keep the rows long enough to need a tap slice each, so that the block proves the taps as a real block's rows do.
set site iface_site
set rows 4
set utilisation 0.25

# Ties and fill
set end_cell iface_end
set tap_cell iface_tap
set fill_cells {iface_fill_4 iface_fill_2 iface_fill_1}
set tap_pitch 28.0
# Leave a site beside each logic slice, so that the fill takes every width
set padding 1

# Supplies: Metal2 stripes for VSS and VDDL in each end slice's well-free margin, by x from its outer edge
set rail_width 0.44
set stripe_width 0.44
set stripe_x {VSS 0.48 VDDL 1.44}

# Routing
set signal_layers Metal2-Metal4
set pin_layers {Metal3 Metal4}
set seed 1

# Let a test build elsewhere, with another row count
if {[info exists ::env(ROUTED_BUILD)]} { set build_dir $::env(ROUTED_BUILD) }
if {[info exists ::env(ROUTED_ROWS)]} { set rows $::env(ROUTED_ROWS) }
