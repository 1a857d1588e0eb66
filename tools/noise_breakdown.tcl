# =============================================================================
# noise_breakdown.tcl   Share of each device in a .noise output
# =============================================================================
#
# tclsh tools/noise_breakdown.tcl FILE ?PREFIX? ?COUNT?
# FILE holds ngspice's "print all" of a one-point noise plot. Devices under
# PREFIX (default xdut.) make up the block; the rest is the bench's own.

namespace eval breakdown {}

# Returns a dict device -> V^2/Hz, summed over a device's own terms
proc breakdown::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set powers {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[regexp {^onoise\.m\.(.+)\.m[a-z0-9_]+$} $name -> device]
                || [regexp {^onoise_r\.(.+)\.(rbody|rhead)$} $name -> device]
                || [regexp {^onoise_r\.([^.]+)$} $name -> device]
                || ([regexp {^onoise_[qd]\.(.+)\.[qd][a-z0-9_]+$} $name -> device]
                    && ![regexp {_(ib|ic|rb|rc|re|rs|id|1overf)$} $name])} {
            if {![string is double -strict $value]} {
                error "breakdown: \"$value\" of $name is not a number"
            }
            set sum [expr {[dict exists $powers $device] ? [dict get $powers $device] : 0.0}]
            dict set powers $device [expr {$sum + $value**2}]
        }
    }
    if {![dict size $powers]} {
        error "breakdown: no device contributions in $path"
    }
    return $powers
}

# Folds parallel copies (xoutna, xoutnb, ...) into one entry, xoutn*, when
# two or more share the stem
proc breakdown::group {powers} {
    set stems {}
    dict for {device power} $powers {
        if {[regexp {^(.*[0-9a-z])[a-h]$} $device -> stem]} {
            dict lappend stems $stem $device
        }
    }
    set grouped {}
    dict for {device power} $powers {
        set name $device
        if {[regexp {^(.*[0-9a-z])[a-h]$} $device -> stem]
                && [llength [dict get $stems $stem]] > 1} {
            set name "$stem*"
        }
        set sum [expr {[dict exists $grouped $name] ? [dict get $grouped $name] : 0.0}]
        dict set grouped $name [expr {$sum + $power}]
    }
    return $grouped
}

proc breakdown::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        error "usage: tclsh tools/noise_breakdown.tcl FILE ?PREFIX? ?COUNT?"
    }
    lassign $arguments path prefix count
    if {$prefix eq ""} {
        set prefix xdut.
    }
    if {$count eq ""} {
        set count 12
    }
    set powers [read $path]
    set block 0.0
    set bench 0.0
    dict for {device power} $powers {
        if {[string match $prefix* $device]} {
            set block [expr {$block + $power}]
        } else {
            set bench [expr {$bench + $power}]
        }
    }
    set total [expr {$block + $bench}]

    # The devices found must add up to ngspice's own total, so that no
    # contribution is lost to a name the patterns do not know.
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp -line {^\s*onoise_spectrum\s*=\s*(\S+)\s*$} $text -> spectrum]
            || ![string is double -strict $spectrum] || $spectrum <= 0} {
        error "breakdown: no onoise_spectrum total in $path"
    }
    if {abs(sqrt($total) - $spectrum) > 0.02 * $spectrum} {
        error [format "breakdown: the devices add up to %.4g V/rtHz against the total %.4g V/rtHz" \
            [expr {sqrt($total)}] $spectrum]
    }
    set ranked [lsort -stride 2 -index 1 -real -decreasing [group $powers]]
    foreach {device power} [lrange $ranked 0 [expr {2 * $count - 1}]] {
        puts [format "  %-24s %7.3f nV/rtHz  %5.1f %%" $device \
            [expr {sqrt($power) * 1e9}] [expr {100 * $power / $total}]]
    }
    puts [format "block_noise_nv = %.4f" [expr {sqrt($block) * 1e9}]]
    puts [format "bench_noise_nv = %.4f" [expr {sqrt($bench) * 1e9}]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {breakdown::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
