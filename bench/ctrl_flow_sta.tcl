# ----------------------------------------------------------------------------
# ctrl_flow_sta.tcl  worst slack of the routed ook_ctrl at one corner
# ----------------------------------------------------------------------------

read_liberty $env(CTRL_LIB)
read_verilog $env(CTRL_RESULTS)/6_final.v
link_design ook_ctrl
read_spef $env(CTRL_RESULTS)/6_final.spef
read_sdc $env(CTRL_SDC)

report_parasitic_annotation
report_checks -path_delay min_max -digits 3

# worst setup and hold slack over every output, in the Liberty unit (ns)
# An output with no timed path stops the script, since its slack would read as infinite.
set worst ""
foreach output [all_outputs] {
    set port [get_full_name $output]
    foreach edge {max min} {
        set paths [find_timing_paths -to $output -path_delay $edge]
        if {[llength $paths] == 0} {
            error "no $edge path reaches output $port"
        }
        set slack [get_property [lindex $paths 0] slack]
        puts [format "%-6s %-4s slack %.4f ns" $port $edge $slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
}
puts [format "worst_slack_ns = %.4f" $worst]
