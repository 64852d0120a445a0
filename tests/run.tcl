#!/usr/bin/env tclsh
# Runs every test of the project, then the sign-off, and counts them.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set misses {}

proc run_step {name command} {
    global passed failed
    puts "== $name"
    if {[catch {exec -ignorestderr {*}$command >@ stdout 2>@ stderr} message]} {
        puts "FAIL $name: $message"
        incr failed
    } else {
        puts "PASS $name"
        incr passed
    }
}

# MEASUREMENT SCRIPTS
foreach test [lsort [glob -nocomplain tests/test_*.tcl]] {
    run_step [file tail $test] [list tclsh $test]
}

# LOGIC
foreach bench [lsort [glob -nocomplain tb/*_tb.sv]] {
    set name [file rootname [file tail $bench]]
    file mkdir build/tb
    run_step "$name build" [list iverilog -g2012 -o build/tb/$name.vvp $bench rtl/adc_digital.sv]
    run_step $name [list vvp -n build/tb/$name.vvp]
}

# SIGN-OFF
# Every configuration in signoff/, the short drawn-cell one first.
foreach config [lsort -decreasing [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    run_step "signoff run [file tail $config]" [list signoff run $config]
}

puts "== open items (signoff/pending)"
set handle [open signoff/pending]
puts [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
