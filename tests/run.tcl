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
# The drawn-cell configuration first, as it takes under a minute. The converter with the
# drawn ota1 then runs on four cores beside the converter's own configuration, and its
# report is printed once it has ended.
set configs [lsort [glob -tails -directory signoff *.toml]]
set known {adc.limits.toml adc.toml adc_drawn.toml stage1.toml}
if {$configs ne $known} {
    puts "FAIL sign-off: the configurations in signoff/ are $configs, and this script runs $known"
    incr failed
}

# The long runs stay outside CI, but their configurations must still read.
foreach config [lsort [glob -nocomplain long/*.toml]] {
    run_step "signoff validate $config" [list signoff validate $config]
}

run_step "signoff run stage1.toml" {signoff run signoff/stage1.toml}

file mkdir build
set drawn_log build/adc_drawn.log
set drawn [open [list | signoff run -j 4 signoff/adc_drawn.toml >$drawn_log 2>@1] w]
run_step "signoff run adc.toml" {signoff run signoff/adc.toml}

puts "== signoff run adc_drawn.toml"
set drawn_failed [catch {close $drawn} message]
set handle [open $drawn_log]
puts [read $handle]
close $handle
if {$drawn_failed} {
    puts "FAIL signoff run adc_drawn.toml: $message"
    incr failed
} else {
    puts "PASS signoff run adc_drawn.toml"
    incr passed
}

puts "== open items (signoff/pending)"
set handle [open signoff/pending]
puts [read $handle]
close $handle

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
