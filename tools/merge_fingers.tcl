# usage: tclsh tools/merge_fingers.tcl IN.spice OUT.spice
# Rewrites one extracted subcircuit with every group of parallel MOSFET fingers as one device,
# and without the dummies that have all their terminals on one net.
# A group becomes one finger with m and mult set to the number of fingers: m multiplies the
# device, and mult scales the kit's mismatch term to the whole area, so the group keeps the
# finger's width in the kit's width-dependent corner shifts and draws one mismatch value.

source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval merge {
    namespace import ::codes::fail ::codes::slurp
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable summed {ad as pd ps}
    variable mosfet_models {[np]fet|[np]mos}
    variable capacitor_models {cap_mim}
}

# a number with an optional SPICE scale suffix: {value in base units, suffix as written}
proc merge::value {text where} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> mantissa suffix]} {
        fail "$where: '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        if {![dict exists $scales [string tolower $suffix]]} {
            fail "$where: '$text' has an unknown scale suffix"
        }
        set scale [dict get $scales [string tolower $suffix]]
    }
    scan $mantissa %g number
    list [expr {$number * $scale}] $suffix
}

proc merge::format_value {value suffix} {
    variable scales
    if {$suffix ne ""} {
        set value [expr {$value / [dict get $scales [string tolower $suffix]]}]
    }
    return [format %.9g $value]$suffix
}

# cards: {line number, physical lines, text with the continuations joined}
proc merge::cards {text} {
    set cards {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        set line [string trimright $line \r]
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $cards] == 0
                    || [string index [string trimleft [dict get [lindex $cards end] text]] 0] in {"" "*"}} {
                fail "line $line_number: continuation without a card"
            }
            set previous [lindex $cards end]
            dict lappend previous lines $line
            dict append previous text " " [string range [string trimleft $line] 1 end]
            lset cards end $previous
            continue
        }
        lappend cards [dict create line $line_number lines [list $line] text $line]
    }
    return $cards
}

# name, positional words (nets and model), and parameters in the order written
proc merge::split_device {text where} {
    regsub -all {\s*=\s*} [string trim $text] = text
    set words [regexp -all -inline {\S+} $text]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[llength $parameters] > 0} {
                fail "$where: '$word' follows the parameters"
            }
            lappend positional $word
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name setting]} {
            fail "$where: cannot read parameter '$word'"
        }
        if {[dict exists $parameters [string tolower $name]]} {
            fail "$where: parameter $name is given twice"
        }
        dict set parameters [string tolower $name] [list $name $setting]
    }
    if {[llength $positional] < 2} {
        fail "$where: cannot read '$text'"
    }
    list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters
}

proc merge::card_kind {card where} {
    variable mosfet_models
    variable capacitor_models
    set text [string trim [dict get $card text]]
    set first [string tolower [string index $text 0]]
    if {$first eq "" || $first eq "*"} {
        return comment
    }
    if {$first eq "."} {
        set command [string tolower [lindex [regexp -all -inline {\S+} $text] 0]]
        switch -- $command {
            .subckt {return subckt}
            .ends {return ends}
            .end {return end}
        }
        fail "$where: cannot read '$text'"
    }
    if {$first in {c r l d}} {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] < 4} {
            fail "$where: cannot read '$text'"
        }
        if {$first ne "d"} {
            value [lindex $words 3] $where
        }
        return element
    }
    if {$first eq "m"} {
        return mosfet
    }
    if {$first eq "x"} {
        set model [string tolower [lindex [split_device $text $where] 2]]
        if {[regexp $mosfet_models $model]} {
            return mosfet
        }
        if {[regexp $capacitor_models $model]} {
            return capacitor
        }
        return instance
    }
    fail "$where: cannot read '$text'"
}

proc merge::mosfet {card where} {
    lassign [split_device [dict get $card text] $where] name nets model parameters
    if {[llength $nets] != 4} {
        fail "$where: MOSFET $name has [llength $nets] terminals, not 4"
    }
    foreach required {w l} {
        if {![dict exists $parameters $required]} {
            fail "$where: MOSFET $name has no $required"
        }
    }
    set values [dict create]
    dict for {key parameter} $parameters {
        dict set values $key [value [lindex $parameter 1] "$where: $name [lindex $parameter 0]"]
    }
    dict create name $name nets $nets model $model parameters $parameters values $values
}

# fingers in parallel share the model, the gate and bulk nets, the unordered drain and source
# nets, and every parameter that is not summed
proc merge::group_key {device} {
    variable summed
    lassign [string tolower [dict get $device nets]] drain gate source bulk
    set key [list [string tolower [dict get $device model]] $gate $bulk [lsort [list $drain $source]]]
    foreach name [lsort [dict keys [dict get $device values]]] {
        if {$name in $summed} {
            lappend key $name
        } else {
            lappend key $name=[format %.9g [lindex [dict get $device values $name] 0]]
        }
    }
    return $key
}

# the first finger sets the orientation; a flipped finger's drain figures belong to the source
proc merge::merged_line {devices} {
    variable summed
    set first [lindex $devices 0]
    foreach name {m mult} {
        if {[dict exists $first parameters $name]} {
            fail "[dict get $first name]: already has $name"
        }
    }
    set reference [string tolower [lindex [dict get $first nets] 0]]
    set totals [dict create]
    foreach device $devices {
        set flipped [expr {[string tolower [lindex [dict get $device nets] 0]] ne $reference}]
        foreach name $summed {
            if {![dict exists $device values $name]} {
                continue
            }
            set target $name
            if {$flipped} {
                set target [string map {ad as as ad pd ps ps pd} $name]
            }
            set amount [lindex [dict get $device values $name] 0]
            if {[dict exists $totals $target]} {
                set amount [expr {[dict get $totals $target] + $amount}]
            }
            dict set totals $target $amount
        }
    }

    foreach key [dict keys $totals] {
        if {![dict exists $first parameters $key]} {
            fail "[dict get $first name]: $key is given on one side of the fingers only"
        }
    }

    set count [llength $devices]
    set words [list [dict get $first name] {*}[dict get $first nets] [dict get $first model]]
    dict for {key parameter} [dict get $first parameters] {
        lassign $parameter name setting
        if {$key in $summed} {
            set suffix [lindex [dict get $first values $key] 1]
            set setting [format_value [expr {[dict get $totals $key] / $count}] $suffix]
        }
        lappend words $name=$setting
    }
    lappend words m=$count mult=$count
    join $words " "
}

proc merge::merge {text} {
    set cards [cards $text]

    # classify and find the subcircuit
    set kinds {}
    set subckts 0
    set ends 0
    foreach card $cards {
        set where "line [dict get $card line]"
        set kind [card_kind $card $where]
        switch -- $kind {
            subckt {
                if {$subckts > 0} {
                    fail "$where: a second .subckt"
                }
                incr subckts
            }
            ends {incr ends}
            mosfet - capacitor - instance - element {
                if {$subckts != 1 || $ends != 0} {
                    fail "$where: device outside the subcircuit"
                }
            }
        }
        lappend kinds $kind
    }
    if {$subckts == 0} {
        fail "no .subckt"
    }
    if {$ends != 1} {
        fail "no .ends"
    }

    # group the fingers and mark the dummies
    set devices [dict create]
    set groups [dict create]
    set dropped [dict create]
    set counts [dict create devices_in 0 devices_out 0 mosfets_in 0 mosfets_out 0 \
        dummy_mosfets 0 dummy_capacitors 0]
    foreach card $cards kind $kinds {
        set index [dict get $card line]
        set where "line $index"
        if {$kind in {mosfet capacitor instance}} {
            dict incr counts devices_in
        }
        if {$kind eq "mosfet"} {
            dict incr counts mosfets_in
            set device [mosfet $card $where]
            dict set devices $index $device

            # magic may put a whole net's junction area on a dummy, which is safe to drop with
            # it because that junction lies between the net and itself
            if {[llength [lsort -unique [string tolower [dict get $device nets]]]] == 1} {
                dict set dropped $index 1
                dict incr counts dummy_mosfets
                continue
            }
            dict lappend groups [group_key $device] $index
        } elseif {$kind eq "capacitor"} {
            set nets [lindex [split_device [dict get $card text] $where] 1]
            if {[llength $nets] != 2} {
                fail "$where: capacitor has [llength $nets] terminals, not 2"
            }
            if {[string equal -nocase {*}$nets]} {
                dict set dropped $index 1
                dict incr counts dummy_capacitors
            }
        }
    }

    # one line for each group, at its first finger
    set replaced [dict create]
    dict for {key members} $groups {
        if {[llength $members] > 1} {
            set fingers [lmap index $members {dict get $devices $index}]
            dict set replaced [lindex $members 0] [merged_line $fingers]
            foreach index [lrange $members 1 end] {
                dict set dropped $index 1
            }
        }
    }

    set lines {}
    foreach card $cards kind $kinds {
        set index [dict get $card line]
        if {[dict exists $dropped $index]} {
            continue
        }
        if {$kind in {mosfet capacitor instance}} {
            dict incr counts devices_out
        }
        if {$kind eq "mosfet"} {
            dict incr counts mosfets_out
        }
        if {[dict exists $replaced $index]} {
            lappend lines [dict get $replaced $index]
        } else {
            lappend lines {*}[dict get $card lines]
        }
    }
    dict create lines $lines counts $counts
}

proc merge::file_to_file {input output} {
    set text [slurp $input netlist]
    if {[file normalize $input] eq [file normalize $output]} {
        fail "the output would overwrite the input"
    }
    if {[catch {merge $text} result]} {
        fail "$input: $result"
    }

    set channel [open $output w]
    puts $channel "* generated by tools/merge_fingers.tcl from $input"
    puts $channel [join [dict get $result lines] \n]
    close $channel
    dict get $result counts
}

proc merge::summary {name counts} {
    dict with counts {
        format "%s: %d devices in, %d out; %d MOSFETs in, %d out; %d dummy MOSFETs and %d dummy capacitors dropped" \
            $name $devices_in $devices_out $mosfets_in $mosfets_out $dummy_mosfets $dummy_capacitors
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv input output

    # a failed merge leaves no output behind, so a stale netlist is never taken for a new one
    if {[catch {merge::file_to_file $input $output} counts]} {
        puts stderr "merge_fingers: $counts"
        if {[file normalize $input] ne [file normalize $output]} {
            file delete -force $output
        }
        exit 1
    }
    puts [merge::summary [file rootname [file tail $input]] $counts]
}
