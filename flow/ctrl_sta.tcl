# Routed timing at one corner

if {[catch {
    set corner $::env(CTRL_CORNER)
    set reports $::env(CTRL_REPORTS)
    source [file join [file dirname [info script]] ctrl_load.tcl]

    # Write the reports
    report_parasitic_annotation -report_unannotated > $reports/annotation_$corner.rpt
    check_setup -verbose > $reports/check_setup_$corner.rpt
    report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew cap} > $reports/setup_$corner.rpt
    report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew cap} > $reports/hold_$corner.rpt

    # Find the worst slack of each kind
    set figures {}
    foreach {name delay} {setup max hold min} {
        set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
        if {![llength $ends]} { error "no constrained $delay paths" }
        set slack [sta::time_sta_ui [[lindex $ends 0] slack]]
        lappend figures ${name}_slack_${corner}_ns $slack
    }

    # Find the shortest clock-to-output of the core-facing outputs
    set ends [find_timing_paths -path_delay min -to $core_outputs -group_path_count 1000 -endpoint_path_count 1]
    if {[llength $ends] != [llength $core_outputs]} {
        error "[llength $ends] min paths to [llength $core_outputs] core-facing outputs"
    }
    set shortest {}
    foreach end $ends {
        set arrival [sta::time_sta_ui [$end data_arrival_time]]
        if {$shortest eq "" || $arrival < $shortest} { set shortest $arrival }
    }
    lappend figures clock_to_output_${corner}_ns $shortest

    # Write the figures
    set file [open $reports/figures_$corner.txt w]
    foreach {name value} $figures {
        if {![string is double -strict $value] || abs($value) > 1e3} { error "$name reads $value" }
        puts $file [format "%s = %.4f" $name $value]
    }
    close $file
} message]} {
    puts stderr "ctrl_sta: $message"
    exit 1
}
exit 0
