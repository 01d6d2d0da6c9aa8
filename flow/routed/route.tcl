# Routing

source flow/routed/config.tcl
source flow/routed/common.tcl

read_db $build_dir/2_place.odb
set block [ord::get_db_block]

# Route the signals
step "global routing on $signal_layers"
set_routing_layers -signal $signal_layers
global_route -verbose

step "detailed routing on $signal_layers, seed $seed"
set drc_report $build_dir/route_drc.rpt
file delete -force $drc_report
detailed_route -or_seed $seed -output_drc $drc_report -verbose 0

# Fail on any marker or any net left without wires
set markers [marker_lines $drc_report]
if {$markers > 0} {
    error "detailed routing left DRC markers: $markers report lines in $drc_report"
}
set unrouted [unrouted_nets $block]
if {$unrouted ne ""} {
    error "[llength $unrouted] nets left unrouted: [lrange $unrouted 0 9]"
}
step "routed every signal net with no DRC marker"

write_db $build_dir/final.odb
write_def $build_dir/final.def
step "wrote $build_dir/final.odb"
