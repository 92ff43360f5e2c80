# usage: tclsh flow/flow.tcl   (from the project's root; results in build/flow)
# Runs the conversion control through the stock OpenROAD flow, then the final STA at each corner alone.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

source [file join $flow::root tools codes.tcl]
namespace eval flow {
    namespace import ::codes::fail ::codes::slurp
}

# detailed routing's report: a "violation type" line for each marker, its details indented below
proc flow::parse_drc {text} {
    set count 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type: ?*" $line]} {
            incr count
        } elseif {$count == 0 || ![string is space [string index $line 0]]} {
            fail "routing report line $line_number: cannot read '$line'"
        }
    }
    return $count
}

# check_antennas prints its net and pin counts once each
proc flow::parse_antennas {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\[INFO ANT-000([12])\] Found (\S+) (net|pin) violations\.$} $line -> id count kind]} {
            if {[dict exists $found $kind] || ![string is digit -strict $count]} {
                fail "cannot read the antenna line '$line'"
            }
            dict set found $kind $count
        }
    }
    foreach kind {net pin} {
        if {![dict exists $found $kind]} {
            fail "no count of antenna $kind violations"
        }
    }
    return [dict get $found net]
}

# report_worst_slack for setup (max) and hold (min), once each
proc flow::parse_slacks {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^worst slack (max|min) (.*)$} $line -> kind value]} {
            set name [dict get {max setup min hold} $kind]
            if {[dict exists $result $name]} {
                fail "the $name slack is printed twice"
            }
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                fail "cannot read the $name slack '$value'"
            }
            dict set result $name $value
        }
    }
    foreach name {setup hold} {
        if {![dict exists $result $name]} {
            fail "no $name slack in the report"
        }
    }
    return $result
}

proc flow::openroad {script log_path} {
    variable root
    set status [catch {
        exec openroad -exit -no_init -no_splash [file join $root flow $script] > $log_path 2>@1
    } message]
    if {$status} {
        fail "openroad failed on $script ($message), see $log_path"
    }
    return [slurp $log_path "openroad log"]
}

proc flow::run {} {
    variable root
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }

    # the flow's results go to build/flow, never into FLOW_HOME
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1]

    set names [list RESULTS_DIR REPORTS_DIR]
    foreach corner $corners {
        lappend names [string toupper $corner]_LIB_FILES
    }
    if {[catch {exec {*}$make -s {*}[lmap name $names {string cat print- $name}]} printed]} {
        fail "cannot read the flow's settings: $printed"
    }
    set settings [dict create]
    foreach line [split $printed \n] {
        if {[regexp {^(\w+): (.+)$} $line -> name value] && $name in $names} {
            dict set settings $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $settings $name] || [llength [dict get $settings $name]] != 1} {
            fail "the flow gives no single $name"
        }
    }

    set log_path [file join $work flow.log]
    if {[catch {exec {*}$make > $log_path 2>@1} message]} {
        fail "the flow failed ($message), see $log_path"
    }

    set ::env(FLOW_RESULTS) [dict get $settings RESULTS_DIR]
    set figures [dict create]
    dict set figures route_drc \
        [parse_drc [slurp [file join [dict get $settings REPORTS_DIR] 5_route_drc.rpt] "routing report"]]
    dict set figures antenna_nets [parse_antennas [openroad antennas.tcl [file join $work antennas.log]]]
    dict set figures violations [expr {[dict get $figures route_drc] + [dict get $figures antenna_nets]}]

    foreach corner $corners {
        set ::env(STA_LIB) [dict get $settings [string toupper $corner]_LIB_FILES]
        set slacks [parse_slacks [openroad sta.tcl [file join $work sta_$corner.log]]]
        dict set figures setup_slack_${corner}_ns [dict get $slacks setup]
        dict set figures hold_slack_${corner}_ns [dict get $slacks hold]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
