#!/usr/bin/env tclsh
# Usage: tclsh scripts/sine_run.tcl ?SEGMENTS?, run by signoff as the sine bench in the
# project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDDD set.

set here [file dirname [file normalize [info script]]]
source [file join $here post.tcl]
source [file join $here sndr.tcl]

namespace eval sine {
    variable samples 64
    variable warmup 5
    variable levels {adc.spice front.spice stage1.spice stage.spice flash.spice}
}

# A deck for one segment: the kit header, the cells, the levels and the bench body.
proc sine::write_segment {root folder index kept} {
    variable warmup
    variable levels
    file mkdir $folder
    foreach level $levels {
        set handle [open [file join $root cells $level]]
        set text [read $handle]
        close $handle
        # ngspice lowers the case of sim_args, so the logic is linked into the run folder.
        set text [string map [list {$ROOT/build/rtl/adc_digital.vvp} ./adc_digital.vvp] $text]
        set handle [open [file join $folder $level] w]
        puts -nonewline $handle $text
        close $handle
    }
    file delete [file join $folder adc_digital.vvp]
    file link -symbolic [file join $folder adc_digital.vvp] [file join $root build rtl adc_digital.vvp]

    set handle [open [file join $root benches sine.sp]]
    set body [split [read $handle] "\n"]
    close $handle
    set lines [list "* sine segment $index" \
                   ".include \"[post::environment SIGNOFF_HEADER]\"" \
                   ".include \"[post::environment SIGNOFF_NETLIST]\"" \
                   ".include adc.spice"]
    foreach line [lrange $body 1 end] {
        if {[regexp {^\.include} $line]} continue
        if {[regexp {^\.param first=} $line]} {
            set line ".param first=[expr {$index * $kept}] warmup=$warmup kept=$kept"
        }
        lappend lines $line
    }
    set path [file join $folder segment.sp]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Power of a segment from its log, which must hold no error and no step-size stop
proc sine::segment_power {path} {
    set handle [open $path]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(Error|ERROR)\y|[Tt]imestep too small|simulation\(s\) aborted} $line]} {
            error "[file tail [file dirname $path]]: $line"
        }
    }
    if {![regexp {segment_power_mw\s*=\s*(\S+)} $log -> power] || ![string is double -strict $power]
            || $power != $power || abs($power) > 1e3} {
        error "[file tail [file dirname $path]] printed no power"
    }
    return $power
}

proc sine::main {arguments} {
    variable samples
    variable warmup
    set segments [expr {[llength $arguments] ? [lindex $arguments 0] : 4}]
    if {![string is integer -strict $segments] || $segments < 1 || $samples % $segments} {
        error "the segments must divide the $samples samples"
    }
    set kept [expr {$samples / $segments}]
    set root [pwd]
    set folder [post::environment SIGNOFF_DIR]
    set vddd [post::environment SIGNOFF_VDDD]
    if {![file exists [file join $root build rtl adc_digital.vvp]]} {
        error "build/rtl/adc_digital.vvp is missing: run make rtl"
    }

    # One ngspice process a segment, each in its own folder
    set running {}
    for {set index 0} {$index < $segments} {incr index} {
        set place [file join $folder segment$index]
        write_segment $root $place $index $kept
        lappend running [open [list | sh -c "cd '$place' && exec ngspice -b segment.sp > run.log 2>&1"] r]
    }
    foreach channel $running {
        # A run that fails is caught below from its log.
        catch {close $channel}
    }

    # Codes and power of every segment, in record order
    set codes {}
    set powers {}
    for {set index 0} {$index < $segments} {incr index} {
        set place [file join $folder segment$index]
        lappend powers [segment_power [file join $place run.log]]
        set rows [codes::read_table [file join $place dout.txt] 16]
        lappend codes {*}[codes::sample $rows [post::code_times $warmup $kept] [expr {0.5 * $vddd}] 8]
    }
    set handle [open [file join $folder codes.txt] w]
    puts $handle [join $codes "\n"]
    close $handle
    sndr::write_spectrum $codes [file join $folder spectrum.txt]
    set total 0.0
    foreach power $powers {
        set total [expr {$total + $power}]
    }
    puts [format "sndr_db = %.2f" [sndr::sndr_db $codes]]
    puts [format "power_mw = %.4f" [expr {$total / [llength $powers]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sine::main $argv} message]} {
        puts stderr "sine_run: $message"
        exit 1
    }
}
