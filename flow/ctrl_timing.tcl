# Controller port timing

if {[catch {
    set corner $::env(CTRL_CORNER)
    set period 10.0
    source [file join [file dirname [info script]] ctrl_load.tcl]

    # Time every port from the clk pin's own edge
    # The constraints budget the chip ports against the registers' mean clock arrival. A datasheet
    # gives setup, hold and clock-to-output at the macro's clk pin, so every port delay is set to 0
    # there. The derates, driving cells and loads of the constraints stay.
    set_input_delay -clock clk 0 [concat $chip_inputs $core_inputs]
    set_output_delay -clock clk 0 [concat $chip_outputs $core_outputs]
    set sta_recovery_removal_checks_enabled 1

    # Find the worst bit of a port group: least slack of an input, latest or earliest arrival at an output
    proc worst {ports delay} {
        set least {}
        foreach port $ports {
            set direction [get_property $port direction]
            set side [expr {$direction eq "input" ? "-from" : "-to"}]
            set paths [find_timing_paths $side $port -path_delay $delay \
                -group_path_count 1 -sort_by_slack]
            if {![llength $paths]} { error "no $delay path at [get_full_name $port]" }
            set path [lindex $paths 0]
            if {$direction eq "input"} {
                set value [sta::time_sta_ui [$path slack]]
                if {$least eq "" || $value < $least} { set least $value }
            } else {
                set value [sta::time_sta_ui [$path data_arrival_time]]
                if {$least eq "" || ($delay eq "max" ? $value > $least : $value < $least)} { set least $value }
            }
        }
        return $least
    }

    # Group the ports as the datasheet lists them
    set groups {
        key {key[*]} mask {mask[*]} se se wdata {wdata[*]} waddr {waddr[*]} we we rst_n rst_n
        match {match[*]}
    }
    set outputs {
        hit hit addr {addr[*]} match_out {match_out[*]}
        k1 {k1[*]} k0 {k0[*]} sen sen wdata_q {wdata_q[*]} wen wen wsel {wsel[*]}
    }

    # Write setup and hold of each input group
    puts [format "%-10s %-6s %9s %9s" port library setup_ns hold_ns]
    foreach {name pattern} $groups {
        set ports [get_ports $pattern]
        set setup [expr {$period - [worst $ports max]}]
        set hold [expr {-[worst $ports min]}]
        puts [format "%-10s %-6s %9.4f %9.4f" $name $corner $setup $hold]
    }

    # Write the longest and shortest clock-to-output of each output group
    puts ""
    puts [format "%-10s %-6s %9s %9s" port library max_ns min_ns]
    foreach {name pattern} $outputs {
        set ports [get_ports $pattern]
        puts [format "%-10s %-6s %9.4f %9.4f" $name $corner [worst $ports max] [worst $ports min]]
    }
} message]} {
    puts stderr "ctrl_timing: $message"
    exit 1
}
exit 0
