# ----------------------------------------------------------------------------
# ctrl_flow_route.tcl  antenna and open-net count of the routed ook_ctrl
# ----------------------------------------------------------------------------

read_db $env(CTRL_RESULTS)/6_final.odb

# antennas
set antenna_nets [check_antennas]

# nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    if {[$net getWire] eq "NULL"} { incr unrouted }
}

puts "antenna_nets = $antenna_nets"
puts "unrouted_nets = $unrouted"
