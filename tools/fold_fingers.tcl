# =============================================================================
# fold_fingers.tcl   Fold Magic's per-finger MOSFETs into nf instances
# =============================================================================
#
# Usage: tclsh tools/fold_fingers.tcl INPUT OUTPUT ?-wmax 1000?
#
# INPUT is a flat netlist as Magic writes it, one subcircuit with one MOSFET
# a gate stripe. Fingers of one model, gate, bulk, length and finger width
# whose source and drain are the same two nets (in either order) become one
# instance with nf fingers and the summed w, ad, as, pd and ps. The kit's
# models are binned on the total width, so a group wider than -wmax um is
# split into equal instances. Every other line is copied as it stands.

namespace eval fold {
    variable number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc fold::fail {message} {
    return -code error -level 2 -errorcode {FOLD} "fold_fingers: $message"
}

# A SPICE number with an optional scale suffix (4.439k, 2.5u, 1e-15)
proc fold::value {text} {
    variable number
    variable scales
    set text [string tolower $text]
    if {![regexp $number $text -> mantissa suffix]} {
        fail "\"$text\" is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $scales {
            if {[string first $name $suffix] == 0} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {
            fail "\"$text\" has an unknown scale \"$suffix\""
        }
    }
    return [expr {$mantissa * $scale}]
}

# =============================================================================
# Reading
# =============================================================================

# Returns a dict: header (the .subckt line), ends (the .ends line) and items,
# a list of {kind line} with kind mos for a MOSFET (then the parsed fields)
# or copy for any other element, kept as it stands.
proc fold::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # join continuation lines, keeping the number of the first
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line]} {
            if {![llength $lines]} {
                fail "$path line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set header ""
    set ends ""
    set items {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$header ne ""} {
                fail "$path holds more than one subcircuit (line $number)"
            }
            set header $line
            continue
        }
        if {$first eq ".ends"} {
            set ends $line
            continue
        }
        if {$header eq "" || $ends ne ""} {
            fail "$path line $number is outside the subcircuit"
        }
        switch -glob -- $first {
            x* { lappend items [element $path $number $words] }
            c* - r* {
                if {[llength $words] != 4} {
                    fail "$path line $number is not an element of two nets and a value"
                }
                value [lindex $words 3]
                lappend items [list copy $line]
            }
            default {
                fail "$path line $number is not an element: \"$line\""
            }
        }
    }
    if {$header eq "" || $ends eq ""} {
        fail "$path holds no complete .subckt"
    }
    return [dict create header $header ends $ends items $items]
}

# A subcircuit call: nets, then the model, then name=value parameters
proc fold::element {path number words} {
    set name [lindex $words 0]
    set nets {}
    set model ""
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {$model eq ""} {
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
            }
            lassign [split $word =] key text
            if {$key eq "" || [dict exists $parameters [string tolower $key]]} {
                fail "$path line $number has a bad parameter \"$word\""
            }
            if {[catch {value $text} message]} {
                fail "$path line $number, $key: [string range $message 14 end]"
            }
            dict set parameters [string tolower $key] [value $text]
        } elseif {$model ne ""} {
            fail "$path line $number has \"$word\" among its parameters"
        } else {
            lappend nets $word
        }
    }
    if {$model eq ""} {
        if {[llength $nets] < 2} {
            fail "$path line $number has no model"
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
    }
    if {![string match *fet* $model]} {
        return [list copy [join $words]]
    }
    if {[llength $nets] != 4} {
        fail "$path line $number is a MOSFET with [llength $nets] nets, not 4"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "$path line $number is a MOSFET with no $key"
        }
    }
    foreach key {ad as pd ps} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key 0.0
        }
    }
    return [list mos $name $nets $model $parameters]
}

# =============================================================================
# Folding
# =============================================================================

# Groups the fingers and returns the instances, each
# {name drain gate source bulk model nf w l ad as pd ps}, in the order of
# their first finger. A finger met with source and drain the other way round
# brings its drain area to the group's source and back.
proc fold::fold {items wmax} {
    set order {}
    foreach item $items {
        if {[lindex $item 0] ne "mos"} {
            continue
        }
        lassign $item - name nets model parameters
        lassign $nets drain gate source bulk
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        set key [list $model $gate $bulk [lsort [list $drain $source]] \
            [format %.4g $l] [format %.4g $w]]
        if {![info exists groups($key)]} {
            lappend order $key
            set groups($key) [dict create name $name drain $drain gate $gate \
                source $source bulk $bulk model $model w $w l $l nf 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        if {$drain eq [dict get $groups($key) drain]} {
            set map {ad ad as as pd pd ps ps}
        } else {
            set map {ad as as ad pd ps ps pd}
        }
        foreach {from to} $map {
            dict set groups($key) $to \
                [expr {[dict get $groups($key) $to] + [dict get $parameters $from]}]
        }
        dict incr groups($key) nf
    }

    set instances {}
    foreach key $order {
        dict with groups($key) {}
        set total [expr {$w * $nf}]
        set parts [expr {max(1, int(ceil($total / $wmax - 1e-9)))}]
        if {$parts > $nf} {
            fail "$name: one finger of $w um is wider than -wmax $wmax"
        }
        for {set part 0} {$part < $parts} {incr part} {
            set count [expr {$nf / $parts + ($part < $nf % $parts ? 1 : 0)}]
            set share [expr {double($count) / $nf}]
            set label [expr {$parts > 1 ? "${name}_$part" : $name}]
            lappend instances [list $label $drain $gate $source $bulk $model $count \
                [expr {$w * $count}] $l [expr {$ad * $share}] [expr {$as * $share}] \
                [expr {$pd * $share}] [expr {$ps * $share}]]
        }
    }
    return $instances
}

# =============================================================================
# Writing
# =============================================================================

proc fold::write {path netlist instances source} {
    set lines [list "* [lindex [dict get $netlist header] 1] with its fingers folded by tools/fold_fingers.tcl from $source" \
        [dict get $netlist header]]
    foreach instance $instances {
        lassign $instance name drain gate source_net bulk model nf w l ad as pd ps
        lappend lines [format "%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $name $drain $gate $source_net $bulk $model $w $l $nf $ad $as $pd $ps]
    }
    foreach item [dict get $netlist items] {
        if {[lindex $item 0] eq "copy"} {
            lappend lines [lindex $item 1]
        }
    }
    lappend lines [dict get $netlist ends]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc fold::main {arguments} {
    if {[llength $arguments] ni {2 4}} {
        fail "usage: tclsh tools/fold_fingers.tcl INPUT OUTPUT ?-wmax 1000?"
    }
    lassign $arguments input output option wmax
    if {[llength $arguments] == 2} {
        set wmax 1000
    } elseif {$option ne "-wmax" || [catch {value $wmax} wmax] || $wmax <= 0} {
        fail "usage: tclsh tools/fold_fingers.tcl INPUT OUTPUT ?-wmax 1000?"
    }
    set netlist [read $input]
    set instances [fold [dict get $netlist items] $wmax]
    write $output $netlist $instances $input
    set fingers 0
    foreach instance $instances {
        incr fingers [lindex $instance 6]
    }
    puts "fold_fingers: $fingers fingers into [llength $instances] instances, $output"
}

# =============================================================================
# Entry
# =============================================================================

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fold::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
