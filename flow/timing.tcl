# Routed timing at one corner

foreach name {FLOW_DATABASE FLOW_SPEF FLOW_LIBERTY FLOW_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing: $name is not set or not readable"
        exit 1
    }
}

# Load the routed design
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_DATABASE)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Check the constraints
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts stderr "timing: the constraints leave paths unchecked"
    exit 1
}

# Check the parasitics
# The tree's dummy loads (clkload*) drive no net, so they alone may stay unannotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation \n] {
    set pin_name [string trim $line]
    if {$pin_name eq "" || [string match "Found *" $pin_name]} {
        continue
    }
    # A top-level input that no cell reads (host_fill of the 16-word controller) has no wire to annotate
    if {[llength [get_pins -quiet $pin_name]] == 0} {
        set net [get_nets -quiet $pin_name]
        if {[llength [get_ports -quiet $pin_name]] == 1 && [llength $net] == 1
            && [llength [get_pins -quiet -of_objects $net]] == 0} {
            continue
        }
        puts stderr "timing: $pin_name has no parasitics"
        exit 1
    }
    set net [[get_pins $pin_name] net]
    if {$net ne "NULL" && [llength [get_pins -of_objects $net]] > 1} {
        puts stderr "timing: the net of $pin_name has no parasitics"
        exit 1
    }
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks
# A design with no timed path gives a huge slack, which is taken as a failure.
foreach {figure side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "timing: no $side path was timed"
        exit 1
    }
    puts [format "%s = %.4f" $figure $slack]
}

# Find the worst path between registers launched on the rising edge
# Such a path starts at time zero, so its arrival is all derated delay.
proc worst_register_path {side endpoints args} {
    set path_ends [find_timing_paths -path_delay $side -from [all_registers -rise_clock clk -clock_pins] \
        -to $endpoints -group_path_count 1 {*}$args]
    if {[llength $path_ends] == 0} {
        puts stderr "timing: no $side path between registers"
        exit 1
    }
    return [lindex $path_ends 0]
}

proc path_delays {path_end} {
    return [list [[$path_end path] arrival] [$path_end target_clk_delay]]
}

# Time the same paths again without derates
set derated {}
foreach side {max min} {
    set path_end [worst_register_path $side [all_registers -data_pins]]
    set path [$path_end path]
    dict set derated $side [list [get_full_name [[$path start_path] pin]] [get_full_name [$path pin]] \
        {*}[path_delays $path_end]]
}
unset_timing_derate

# Check the derates
# Launch and data delays take the late factor on setup paths and the early one on hold paths,
# and the capture clock takes the other.
foreach {side launch_factor capture_factor} {max 1.05 0.95 min 0.95 1.05} {
    lassign [dict get $derated $side] from to launch capture
    set path_end [worst_register_path $side [get_pins $to] -through [get_pins $from]]
    lassign [path_delays $path_end] plain_launch plain_capture
    if {$plain_launch <= 0 || $plain_capture <= 0} {
        puts stderr "timing: no delay to compare on the $side path from $from"
        exit 1
    }
    set launch_ratio [expr {$launch / $plain_launch}]
    set capture_ratio [expr {$capture / $plain_capture}]
    puts [format "derate %s path %s to %s: launch %.4f, capture %.4f" $side $from $to $launch_ratio $capture_ratio]
    if {abs($launch_ratio - $launch_factor) > 1e-3 || abs($capture_ratio - $capture_factor) > 1e-3} {
        puts stderr "timing: the $side path is not derated by $launch_factor and $capture_factor"
        exit 1
    }
}
