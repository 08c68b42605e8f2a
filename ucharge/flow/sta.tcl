# Static timing of a block of power-clocked cells with OpenSTA: Liberty, Verilog, SDC and,
# when given, the routed parasitics (SPEF). Writes the full reports and a summary report
# file with the slack of every timing endpoint, the rise and fall slew of every pin, the
# load of every driver pin (capacitance, fanout and OpenSTA's limits on it) and OpenSTA's
# limit violation counts.
# env: UC_LIB, UC_VERILOG, UC_TOP, UC_SDC, UC_SPEF (may be empty), UC_CHECKS, UC_REPORT,
#      UC_CAP_DIGITS (decimals of the load capacitances, pF)

# OpenSTA's limit of `kind` (max_capacitance, max_fanout) on every pin it checks, read
# from its own check table (every checked pin, not only violators): pin -> limit.
proc sta_limits {kind count} {
    sta::redirect_string_begin
    report_check_types -$kind -max_count $count -digits 6 -no_line_splits
    set text [sta::redirect_string_end]
    set limits [dict create]
    foreach line [split $text "\n"] {
        set w [regexp -inline -all {\S+} $line]
        if {[llength $w] >= 4 && [string is double -strict [lindex $w 1]]} {
            dict set limits [lindex $w 0] [lindex $w 1]
        }
    }
    return $limits
}

if {[catch {
    read_liberty $env(UC_LIB)
    read_verilog $env(UC_VERILOG)
    link_design $env(UC_TOP)
    read_sdc $env(UC_SDC)
    if {$env(UC_SPEF) ne ""} { read_spef $env(UC_SPEF) }
    report_checks -path_delay min_max -group_path_count 100 -fields {slew cap input_pins} \
        -digits 3 > $env(UC_CHECKS)
    report_check_types -max_slew -max_capacitance -max_fanout -max_delay -min_delay \
        -digits 3 >> $env(UC_CHECKS)
    report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 >> $env(UC_CHECKS)
    set lines {}
    foreach p [all_registers -data_pins] {
        lappend lines "endpoint [get_full_name $p] setup [get_property $p slack_max] hold [get_property $p slack_min]"
    }
    foreach port [all_outputs] {
        lappend lines "endpoint [get_full_name $port] setup [get_property $port slack_max] hold [get_property $port slack_min]"
    }
    foreach p [concat [get_pins */*] [get_ports *]] {
        lappend lines "slew [get_full_name $p] [get_property $p slew_max_rise] [get_property $p slew_max_fall]"
    }
    # Driver pins (cell outputs, block input ports): the net's capacitance (pins, wire,
    # SPEF) in pF and its fanout, the count of load pins (cell inputs and block output
    # ports, one each; OpenSTA's own fanout weighs loads by Liberty fanout_load).
    set clock_sources {}
    foreach c [all_clocks] {
        foreach s [get_property $c sources] { lappend clock_sources [get_full_name $s] }
    }
    set pf [sta::capacitance_ui_sta 1.0]
    set count [expr {[llength [get_pins */*]] + [llength [get_ports *]]}]
    set cap_limits [sta_limits max_capacitance $count]
    set fanout_limits [sta_limits max_fanout $count]
    foreach net [get_nets *] {
        set drivers {}
        set fanout 0
        foreach p [get_pins -of_objects $net] {
            switch [get_property $p direction] { output { lappend drivers $p } input { incr fanout } }
        }
        foreach p [get_ports -of_objects $net] {
            switch [get_property $p direction] { input { lappend drivers $p } output { incr fanout } }
        }
        set cap [format "%.$env(UC_CAP_DIGITS)f" [expr {[$net capacitance [sta::cmd_scene] max] / $pf}]]
        foreach d $drivers {
            set name [get_full_name $d]
            set clock [expr {[lsearch -exact $clock_sources $name] >= 0}]
            set lim {}
            foreach l [list $cap_limits $fanout_limits] {
                if {[dict exists $l $name]} { lappend lim [dict get $l $name] } else { lappend lim none }
            }
            lappend lines "load $name cap $cap fanout $fanout clock $clock\
                sta_cap_limit [lindex $lim 0] sta_fanout_limit [lindex $lim 1]"
        }
    }
    lappend lines "slew_violations [sta::max_slew_violation_count]"
    lappend lines "cap_violations [sta::max_capacitance_violation_count]"
    lappend lines "fanout_violations [sta::max_fanout_violation_count]"
    set fh [open $env(UC_REPORT) w]
    puts $fh [join $lines "\n"]
    close $fh
} msg]} {
    puts stderr "sta.tcl: $msg"
    exit 2
}
exit 0
