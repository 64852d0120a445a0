#!/usr/bin/env tclsh
# Usage: tclsh scripts/post.tcl settle|wake|deltasigma, run by signoff after a deck
# in the project root, with SIGNOFF_DIR and the corner's SIGNOFF_VDD and SIGNOFF_VDDD set.

set here [file dirname [file normalize [info script]]]
source [file join $here codes.tcl]
source [file join $here settle.tcl]
source [file join $here wake.tcl]
source [file join $here decode.tcl]

namespace eval post {
    variable period 100e-9
    variable vref 0.5
    variable vin_loop 0.25
    variable cs_over_cf [expr {1.0 / 3.0}]
}

proc post::environment {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set"
    }
    return $env($name)
}

# Times at which a column crosses a level in one direction (rise or fall)
proc post::crossings {rows column level direction} {
    set found {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set before [expr {[lindex $previous $column] - $level}]
        set after [expr {[lindex $row $column] - $level}]
        if {($direction eq "rise" && $before < 0 && $after >= 0) || ($direction eq "fall" && $before > 0 && $after <= 0)} {
            set share [expr {$before / ($before - $after)}]
            set start [lindex $previous 0]
            lappend found [expr {$start + $share * ([lindex $row 0] - $start)}]
        }
        set previous $row
    }
    return $found
}

# CODE OF A SAMPLE
# Sample j is taken on the clock fall at 50 + 100 j ns and its code is registered on
# the fall two cycles later, so it is read mid-cycle after that edge.
proc post::code_times {first count} {
    variable period
    set times {}
    for {set sample $first} {$sample < $first + $count} {incr sample} {
        lappend times [expr {(3.0 + $sample) * $period}]
    }
    return $times
}

# SETTLING
# The settle bench writes one record a case, each with the columns time, p2, residue and p2e;
# the slowest-decision case adds p1e and the decision t13 of the comparator at the threshold.
# A case measures one amplify phase, by its index among the p2 rises of the record (0 is the
# first, which in the bench's records is the start from zero charge) or the last one that ends
# within the record, from the p2 rise to the fall of p2e, where stage 2 samples the residue.
# The row takes the slowest case.
namespace eval post {
    variable settle_cases {
        full      settle.txt           4 2
        threshold settle_threshold.txt 6 last
    }
}

# Start and end of an amplify phase
proc post::amplify_phase {rows vdd phase} {
    set rises [crossings $rows 1 [expr {0.5 * $vdd}] rise]
    set falls [crossings $rows 3 [expr {0.5 * $vdd}] fall]
    set phases {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend phases [list $rise $fall]
                break
            }
        }
    }
    if {$phase eq "last"} {
        if {![llength $phases]} {
            error "no amplify phase ends within the record"
        }
        return [lindex $phases end]
    }
    if {[llength $rises] <= $phase} {
        error "the record holds [llength $rises] amplify phases, and [expr {$phase + 1}] are needed"
    }
    if {[llength $phases] <= $phase} {
        error "amplify phase $phase does not end within the record"
    }
    return [lindex $phases $phase]
}

# Seconds from the start of the phase until the residue stays within 0.1 %
proc post::settle_phase {rows start stop} {
    set times {}
    set values {}
    foreach row $rows {
        lassign $row time - value
        if {$time >= $start - 1e-9 && $time <= $stop} {
            lappend times $time
            lappend values $value
        }
    }
    return [settle::settle_time $times $values $start]
}

# Seconds from the latching edge (the last fall of p1e before the phase) to the change of the
# decision in column 5. The decision must change, or the comparator did not cross its threshold.
proc post::decision_time {rows vdd start stop} {
    set level [expr {0.5 * $vdd}]
    set latch {}
    foreach fall [crossings $rows 4 $level fall] {
        if {$fall < $start} {
            set latch $fall
        }
    }
    if {$latch eq ""} {
        error "p1e does not fall before the amplify phase at $start s"
    }
    foreach time [lsort -real [concat [crossings $rows 5 $level rise] [crossings $rows 5 $level fall]]] {
        if {$time > $latch && $time < $stop} {
            return [expr {$time - $latch}]
        }
    }
    error "the decision does not change after the latching edge at $latch s, so the input did not cross the threshold"
}

proc post::settle {folder vdd} {
    variable settle_cases
    set worst {}
    set figures {}
    foreach {case file columns phase} $settle_cases {
        set rows [codes::read_table [file join $folder $file] $columns]
        lassign [amplify_phase $rows $vdd $phase] start stop
        set seconds [settle_phase $rows $start $stop]
        lappend figures settle_${case}_ns [expr {1e9 * $seconds}]
        if {$worst eq "" || $seconds > $worst} {
            set worst $seconds
        }
        if {$columns == 6} {
            lappend figures decide_ns [expr {1e9 * [decision_time $rows $vdd $start $stop]}]
        }
    }
    return [list settle_ns [expr {1e9 * $worst}] {*}$figures]
}

# WAKE
# A code counts from the clock fall that registers it.
proc post::wake {folder vddd release} {
    variable period
    set rows [codes::read_table [file join $folder dout.txt] 16]
    set last [lindex $rows end 0]
    set count [expr {int(floor($last / $period - 3.0)) + 1}]
    set values [codes::sample $rows [code_times 0 $count] [expr {0.5 * $vddd}] 8]
    set times {}
    foreach time [code_times 0 $count] {
        lappend times [expr {$time - 0.5 * $period}]
    }
    return [list wake_us [expr {1e6 * [wake::wake_time $times $values $release]}]]
}

# DELTA-SIGMA TEST LOOP
# Columns: time, cal, sb0, sb1, stage-2 comparators t20 to t25, the integrator state,
# the feedback drives gf1, gf1_n, gf2, gf2_n, gf3, gf3_n, the outputs r1p, r1n and the
# reference between the pins vrefp and vrefn, each after its own time.
# The run starts on the clock fall that raises cal (precharge), and loop cycle k uses
# the S bits set on the fall k periods later, read in the middle of that amplify phase.
proc post::deltasigma {folder vddd} {
    variable period
    variable vref
    variable vin_loop
    variable cs_over_cf
    set rows [codes::read_table [file join $folder loop.txt] 38]
    set threshold [expr {0.5 * $vddd}]
    set rises [crossings $rows 1 $threshold rise]
    if {[llength $rises] != 1} {
        error "cal rises [llength $rises] times, and one run is expected"
    }
    set begin [lindex $rises 0]
    set falls [crossings $rows 1 $threshold fall]
    set end [expr {$begin + ($decode::cycles + 1) * $period}]
    if {[llength $falls] != 1 || abs([lindex $falls 0] - $end) > 0.05 * $period} {
        error "cal falls at {$falls}, and one fall at $end is expected"
    }
    set levels {}
    for {set cycle 1} {$cycle <= $decode::cycles} {incr cycle} {
        set time [expr {$begin + ($cycle + 0.25) * $period}]
        set row [row_at $rows $time]
        set bits [expr {([lindex $row 3] > $threshold) + ([lindex $row 5] > $threshold)}]
        lappend levels [expr {$bits - 1}]
    }

    # Stage 2 latches the last state at the end of loop cycle 128.
    set row [row_at $rows [expr {$begin + ($decode::cycles + 0.75) * $period}]]
    set ones 0
    for {set column 7} {$column <= 17} {incr column 2} {
        incr ones [expr {[lindex $row $column] > $threshold}]
    }
    set final [expr {($ones - 3) * $vref / 4.0}]
    set error [decode::error_pct $levels 0.0 $final $vin_loop $vref $cs_over_cf]

    # Peak integrator output over the loop cycles. The amplify phase in which cal rises
    # still holds the last conversion sample on all eight halves, and in the precharge p1
    # the feedback halves are off the outputs, so neither is a loop cycle.
    # The reference between the pins is averaged over the same cycles: the loop DAC step is
    # that reference, and the decode takes it as vref.
    set swing 0.0
    set sum 0.0
    set count 0
    set first [expr {$begin + $period}]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $first && $time <= $end} {
            set swing [expr {max($swing, abs([lindex $row 19]))}]
            set sum [expr {$sum + [lindex $row 37]}]
            incr count
        }
    }
    set reference [expr {$sum / $count}]

    # Boost of each feedback drive (gate less the output it follows) at loop cycles 5 and
    # 128, in the middle of the phase in which it conducts: A (gf1, gf2) in p2, B (gf3) in p1
    set droop 0.0
    foreach {gate output middle} {21 33 0.25 23 35 0.25 25 33 0.25 27 35 0.25 29 33 0.75 31 35 0.75} {
        set boost {}
        foreach cycle {5 128} {
            set row [row_at $rows [expr {$begin + ($cycle + $middle) * $period}]]
            lappend boost [expr {[lindex $row $gate] - [lindex $row $output]}]
        }
        set change [expr {1e3 * ([lindex $boost 1] - [lindex $boost 0])}]
        if {abs($change) > abs($droop)} {set droop $change}
    }
    return [list swing_v $swing decode_error_pct $error boost_droop_mv $droop reference_v $reference]
}

proc post::row_at {rows time} {
    set first [lindex $rows 0 0]
    set step [expr {([lindex $rows end 0] - $first) / ([llength $rows] - 1)}]
    set index [expr {int(round(($time - $first) / $step))}]
    if {$index < 0 || $index >= [llength $rows]} {
        error "time $time lies outside the record"
    }
    return [lindex $rows $index]
}

proc post::main {arguments} {
    set folder [environment SIGNOFF_DIR]
    switch -- [lindex $arguments 0] {
        settle     {set result [settle $folder [environment SIGNOFF_VDD]]}
        wake       {set result [wake $folder [environment SIGNOFF_VDDD] [lindex $arguments 1]]}
        deltasigma {set result [deltasigma $folder [environment SIGNOFF_VDDD]]}
        default    {error "usage: post.tcl settle|wake RELEASE|deltasigma"}
    }
    foreach {name value} $result {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
