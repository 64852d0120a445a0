set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts post.tcl]
source $script

source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc folder {} {
    set path [file join [pwd] build test_post [incr ::folders]]
    file delete -force $path
    file mkdir $path
    return $path
}

proc write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Code bits of one ngspice row, LSB first, time beside every value
proc bit_row {time code} {
    set row {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend row $time [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
    }
    return [join $row " "]
}

# Output record holding code(j) from the fall that registers it, 1 ns steps
proc code_record {path codes} {
    set lines {}
    set count [llength $codes]
    for {set step 0} {$step <= 100 * ($count + 3)} {incr step} {
        set time [expr {$step * 1e-9}]
        set index [expr {int(floor(($step - 250) / 100.0))}]
        set code [expr {$index < 0 ? 0 : [lindex $codes [expr {min($index, $count - 1)}]]}]
        lappend lines [bit_row $time $code]
    }
    write $path $lines
}

# CROSSINGS
set rows {{0 0.0} {1 1.0} {2 1.0} {3 0.0} {4 1.0}}
check crossing_rise [expr {[post::crossings $rows 1 0.5 rise] eq {0.5 3.5}}] [post::crossings $rows 1 0.5 rise]
check crossing_fall [expr {[post::crossings $rows 1 0.5 fall] eq {2.5}}] [post::crossings $rows 1 0.5 fall]

# SETTLE: amplify phases from the p2 rises at 52, 152 and 252 ns to the p2e falls 44.5 ns
# later; the residue of the phase at 252 ns rises as an exponential of TAU ns. The
# slowest-decision record adds p1e, falling at 50, 150 and 250 ns, and a decision that
# changes DECIDE ns after the last fall.
proc settle_record {path tau {decide ""}} {
    set lines {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set phase 0.0
        set early 0.0
        set latch 1.2
        foreach begin {52e-9 152e-9 252e-9} {
            if {$time > $begin && $time < $begin + 46e-9} {set phase 1.2}
            if {$time > $begin && $time < $begin + 44.5e-9} {set early 1.2}
            if {$time > $begin - 2e-9 && $time < $begin + 48e-9} {set latch 0.0}
        }
        set value [expr {$time > 252e-9 && $time < 296.5e-9 ? -0.46 * (1.0 - exp(-($time - 252e-9) / ($tau * 1e-9))) : 0.0}]
        set line "$time $phase $value $early"
        if {$decide ne ""} {
            set decision [expr {$decide >= 0 && $time > 250e-9 + $decide * 1e-9 ? 1.2 : 0.0}]
            append line " $latch $decision"
        }
        lappend lines $line
    }
    write $path $lines
    return $lines
}
proc settle_figures {path} {
    set figures [post::settle $path 1.2]
    return [list [lindex $figures 0] [dict get $figures settle_ns] [dict get $figures settle_full_ns] \
                [dict get $figures settle_threshold_ns] [dict get $figures decide_ns]]
}
set slow [expr {3.0 * log(1000.0)}]
set fast [expr {1.2 * log(1000.0)}]
set path [folder]
settle_record [file join $path settle.txt] 3.0
settle_record [file join $path settle_threshold.txt] 1.2 1.5
lassign [settle_figures $path] name worst full threshold decide
check settle_known_answer [expr {$name eq "settle_ns" && [near $full $slow 0.2] && [near $threshold $fast 0.1]}] "$full and $threshold"
check settle_decision_time [near $decide 1.5 0.01] $decide
check settle_worst_full_case [near $worst $slow 0.2] "$worst against $slow"
settle_record [file join $path settle.txt] 1.2
settle_record [file join $path settle_threshold.txt] 3.0 1.5
lassign [settle_figures $path] name worst full threshold
check settle_worst_threshold_case [expr {[near $worst $slow 0.2] && [near $full $fast 0.1] && [near $threshold $slow 0.2]}] "$worst from $full and $threshold"
settle_record [file join $path settle_threshold.txt] 3.0 -1
check settle_no_decision_change [catch {post::settle $path 1.2} message] $message
settle_record [file join $path settle_threshold.txt] 3.0 50
check settle_decision_after_phase [catch {post::settle $path 1.2} message] $message
settle_record [file join $path settle_threshold.txt] 3.0
check settle_threshold_columns [catch {post::settle $path 1.2} message] $message
file delete [file join $path settle_threshold.txt]
check settle_threshold_missing [catch {post::settle $path 1.2} message] $message
settle_record [file join $path settle_threshold.txt] 3.0 1.5
set lines [settle_record [file join $path settle.txt] 3.0]
write [file join $path settle.txt] [lrange $lines 0 1700]
check settle_cut_record [catch {post::settle $path 1.2} message] $message
write [file join $path settle.txt] [lrange $lines 0 2700]
check settle_missing_phase [catch {post::settle $path 1.2} message] $message
write [file join $path settle.txt] [lreplace $lines 100 100 "1e-8 1.2 0.0"]
check settle_garbled [catch {post::settle $path 1.2} message] $message

# WAKE: codes 0 until sample 4, then 153 +-1; the code of sample 4 is registered at 650 ns
set codes {0 0 0 0 153 154 153 152 153 153 154 153}
set path [folder]
code_record [file join $path dout.txt] $codes
lassign [post::wake $path 1.2 200e-9] name value
check wake_known_answer [near $value 0.45 1e-6] $value
set codes {0 0 0 0 153 154 153 150 153 153 154 153}
code_record [file join $path dout.txt] $codes
lassign [post::wake $path 1.2 200e-9] name value
check wake_late_excursion [near $value 0.85 1e-6] $value

# DELTA-SIGMA: an ideal loop with cs/cf = 1/3, cal raised on the clock fall at 250 ns
# The feedback drives sit 1.1 V above their outputs; droops maps a drive (0 to 5) to the
# change of its boost, in volts, from loop cycle 64 on. The reference between the pins is
# 0.5 V outside the loop cycles and takes the values of references in turn, a cycle each,
# in them.
proc loop_record {path vin {swap 0} {start 250} {stop 13200} {spikes {9000 -0.4 200 0.45 270 0.6}} {droops {}} {references {0.49 0.494}}} {
    set x 0.0
    set levels {}
    set states {}
    for {set cycle 1} {$cycle <= 128} {incr cycle} {
        set high [expr {$x > 0.0625}]
        set low [expr {$x > -0.0625}]
        set level [expr {$high + $low - 1}]
        set x [expr {$x + ($vin - $level * 0.5) / 3.0}]
        lappend levels [list $high $low]
        lappend states $x
    }
    set lines {}
    for {set step 0} {$step <= $stop} {incr step} {
        set time [expr {$step * 1e-9}]
        set cycle [expr {int(floor(($step - $start) / 100.0))}]
        set cal [expr {$step >= $start && $step < $start + 129 * 100 ? 1.2 : 0.0}]
        lassign {0 0} high low
        if {$cycle >= 1 && $cycle <= 128} {
            lassign [lindex $levels [expr {$cycle - 1}]] high low
            if {$swap} { lassign [list $low $high] high low }
        }
        set state [lindex $states end]
        set row [list $time $cal $time [expr {$high * 1.2}] $time [expr {$low * 1.2}]]
        foreach edge {-0.3125 -0.1875 -0.0625 0.0625 0.1875 0.3125} {
            lappend row $time [expr {$state > $edge ? 1.2 : 0.0}]
        }
        set now [expr {$cycle >= 1 && $cycle <= 128 ? [lindex $states [expr {$cycle - 1}]] : ($cycle > 128 ? $state : 0.0)}]
        if {[dict exists $spikes $step]} {set now [dict get $spikes $step]}
        lappend row $time $now
        set outp [expr {0.6 + 0.5 * $now}]
        set outn [expr {0.6 - 0.5 * $now}]
        for {set drive 0} {$drive < 6} {incr drive} {
            set boost 1.1
            if {$cycle >= 64 && [dict exists $droops $drive]} {
                set boost [expr {$boost + [dict get $droops $drive]}]
            }
            lappend row $time [expr {($drive % 2 ? $outn : $outp) + $boost}]
        }
        lappend row $time $outp $time $outn
        set reference 0.5
        if {$cycle >= 1 && $cycle <= 128} {
            set reference [lindex $references [expr {$cycle % [llength $references]}]]
        }
        lappend row $time $reference
        lappend lines [join $row " "]
    }
    write $path $lines
    return [lindex $states end]
}
set path [folder]
set final [loop_record [file join $path loop.txt] 0.25]
lassign [post::deltasigma $path 1.2] swing_name swing name value
check loop_swing [expr {$swing_name eq "swing_v" && abs($swing - 0.4) < 1e-12}] $swing
loop_record [file join $path loop.txt] 0.25 0 250 13200 {9000 -0.4 340 0.6 355 0.45}
lassign [post::deltasigma $path 1.2] - swing
check loop_swing_first_cycle [expr {abs($swing - 0.45) < 1e-12}] $swing
set result [post::deltasigma $path 1.2]
check loop_reference_mean [near [dict get $result reference_v] 0.492 1e-5] [dict get $result reference_v]
loop_record [file join $path loop.txt] 0.25 0 250 13200 {} {} {0.51 0.5}
set reference [dict get [post::deltasigma $path 1.2] reference_v]
check loop_reference_high [near $reference 0.505 1e-5] $reference
check loop_no_droop [expr {abs([dict get $result boost_droop_mv]) < 1e-9}] $result
loop_record [file join $path loop.txt] 0.25 0 250 13200 {} {1 -0.003 4 0.007}
set droop [dict get [post::deltasigma $path 1.2] boost_droop_mv]
check loop_droop_worst [near $droop 7.0 1e-6] $droop
loop_record [file join $path loop.txt] 0.25 0 250 13200 {} {1 0.007 4 -0.003}
set droop [dict get [post::deltasigma $path 1.2] boost_droop_mv]
check loop_droop_worst_swapped [near $droop 7.0 1e-6] $droop
loop_record [file join $path loop.txt] 0.25 0 250 13200 {} {5 -0.012}
set droop [dict get [post::deltasigma $path 1.2] boost_droop_mv]
check loop_droop_sign [near $droop -12.0 1e-6] $droop
set final [loop_record [file join $path loop.txt] 0.25]
set final [loop_record [file join $path loop.txt] 0.25]
set quantised [expr {$final > 0.0625 ? 0.125 : ($final > -0.0625 ? 0.0 : -0.125)}]
set expected [expr {($quantised - $final) / (128 / 3.0) * 100.0}]
check loop_known_answer [near $value $expected 1e-9] "$value against $expected"
set expected_quarter $expected
check loop_within_quantisation [expr {abs($value) < 0.2}] $value
set final [loop_record [file join $path loop.txt] 0.23]
lassign [post::deltasigma $path 1.2] - - name value
set quantised [expr {$final > 0.0625 ? ($final > 0.1875 ? 0.25 : 0.125) : ($final > -0.0625 ? 0.0 : ($final > -0.1875 ? -0.125 : -0.25))}]
set expected [expr {(0.23 + 3.0 * $quantised / 128 - 3.0 * $final / 128 - 0.25) * 100.0}]
check loop_other_input [near $value $expected 1e-9] "$value against $expected (final state $final)"
set final [loop_record [file join $path loop.txt] -0.1]
lassign [post::deltasigma $path 1.2] - - name value
check loop_negative_input [expr {abs($value - 0.0) > 30.0}] "input -0.1 V decoded against +0.25 V: $value"
loop_record [file join $path loop.txt] 0.25 0 350 13600
lassign [post::deltasigma $path 1.2] - - name value
check loop_later_start [near $value $expected_quarter 1e-9] "$value against $expected_quarter"
loop_record [file join $path loop.txt] 0.25 0 250 13100
check loop_cut_record [catch {post::deltasigma $path 1.2}]
loop_record [file join $path loop.txt] 0.25 0 -100 13200
check loop_no_rise [catch {post::deltasigma $path 1.2}]
loop_record [file join $path loop.txt] 0.25
set handle [open [file join $path loop.txt]]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set row [lindex $lines 8000]
write [file join $path loop.txt] [lreplace $lines 8000 8000 [lreplace $row 1 1 0.0]]
check loop_second_run [catch {post::deltasigma $path 1.2}]
set short {}
foreach line $lines {
    if {[lindex $line 0] >= 13.05e-6} {set line [lreplace $line 1 1 0.0]}
    lappend short $line
}
write [file join $path loop.txt] $short
check loop_early_fall [catch {post::deltasigma $path 1.2} message] $message
set cut {}
foreach line $lines {lappend cut [lrange $line 0 35]}
write [file join $path loop.txt] $cut
check loop_reference_missing [catch {post::deltasigma $path 1.2} message] $message
write [file join $path loop.txt] {"0 0 0"}
check loop_garbled [catch {post::deltasigma $path 1.2}]
file delete [file join $path loop.txt]
check loop_missing [catch {post::deltasigma $path 1.2}]

file delete -force [file join [pwd] build test_post]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
