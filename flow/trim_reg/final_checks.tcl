# Final slack, area and constraint checks for run.py
set report_path $::env(REPORTS_DIR)/trim_reg_checks.rpt
set report [open $report_path w]

proc put_figure {name value} {
    upvar report report
    puts $report "$name = $value"
}

# Worst slack of one delay type at one corner, or "none" with no constrained path
proc worst_slack {corner delay} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
        return none
    }
    return [sta::format_time [[lindex $paths 0] slack] 4]
}

foreach corner {slow fast} {
    put_figure setup_slack_${corner}_ns [worst_slack $corner max]
    put_figure hold_slack_${corner}_ns [worst_slack $corner min]
}

# Paths out of the register clocked by CSN
set csn_registers [all_registers -clock csn]
put_figure csn_registers [llength $csn_registers]
set armed_paths 0
if {[llength $csn_registers] > 0} {
    set armed_paths [llength [find_timing_paths -from $csn_registers -path_delay min_max \
        -group_path_count 1000 -endpoint_path_count 1]]
    foreach {corner delay name} {slow max setup fast min hold} {
        set paths [find_timing_paths -from $csn_registers -scenes $corner -path_delay $delay \
            -sort_by_slack -group_path_count 1]
        if {[llength $paths] > 0} {
            put_figure armed_${name}_slack_${corner}_ns [sta::format_time [[lindex $paths 0] slack] 4]
        }
    }
}
put_figure armed_paths $armed_paths

# Count timed and untimed paths at every port
proc port_paths {direction port} {
    set timed [llength [find_timing_paths $direction $port -path_delay min_max \
        -group_path_count 1000 -endpoint_path_count 1]]
    set untimed 0
    foreach path [find_timing_paths $direction $port -path_delay min_max -unconstrained \
        -group_path_count 1000 -endpoint_path_count 1] {
        if {[$path is_unconstrained]} {
            incr untimed
        }
    }
    return [list $timed $untimed]
}

set untimed_paths 0
foreach {direction ports} [list -from [all_inputs] -to [all_outputs]] {
    foreach port $ports {
        set name [get_full_name $port]
        if {[sta::is_clock_src [sta::get_port_pin $port]]} {
            puts $report "port $name clock"
            continue
        }
        lassign [port_paths $direction $port] timed untimed
        puts $report "port $name timed = $timed untimed = $untimed"
        incr untimed_paths $untimed
    }
}
put_figure untimed_paths $untimed_paths

# Keep the constraint warnings, one a line
set setup_log $::env(REPORTS_DIR)/trim_reg_check_setup.log
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops \
    -generated_clocks > $setup_log
set warnings 0
set log [open $setup_log r]
foreach line [split [read $log] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    puts $report "check_setup: $line"
    if {[string match "Warning*" $line]} {
        incr warnings
    }
}
close $log
put_figure check_setup_warnings $warnings

# Cell area without fill and tap cells, and die area
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set physical_only [find_physical_only_masters]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[lsearch -exact $physical_only [$master getName]] >= 0} {
        continue
    }
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / ($dbu * $dbu)}]
put_figure cell_area_um2 [format %.2f $cell_area]
put_figure die_area_um2 [format %.2f $die_area]
put_figure die_width_um [format %.3f [expr {double([$die dx]) / $dbu}]]
put_figure die_height_um [format %.3f [expr {double([$die dy]) / $dbu}]]

close $report
puts "trim_reg checks written to $report_path"
