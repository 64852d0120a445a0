set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts sine_run.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set folder [file join $root build test_sine_run]
file delete -force $folder
file mkdir $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]

# SEGMENT DECK
set deck [sine::write_segment $root [file join $folder segment2] 2 16]
set handle [open $deck]
set text [read $handle]
close $handle
check first_sample [regexp {(?n)^\.param first=32 warmup=5 kept=16$} $text]
check header_first [string match "* sine segment 2\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n.include adc.spice*" $text]
check levels_not_from_bench [expr {![regexp {\.\./cells} $text]}]
set handle [open [file join $folder segment2 front.spice]]
set levels [read $handle]
close $handle
check logic_linked [expr {[string first {sim_args=["./adc_digital.vvp"]} $levels] >= 0 && [string first {$ROOT} $levels] < 0}]

# RETRY
check first_run_trap [regexp {(?n)^\.option method=trap$} $text]
check first_run_step_limit [regexp {(?n)^tran 0\.5n \$&tstop 0 1n uic$} $text]
set deck [sine::write_segment $root [file join $folder segment1] 1 16 1]
set handle [open $deck]
set retried [read $handle]
close $handle
check retry_gear [expr {[regexp {(?n)^\.option method=gear$} $retried] && ![regexp {method=trap} $retried]}]
check retry_default_step [regexp {(?n)^tran 0\.5n \$&tstop uic$} $retried]
check retry_same_segment [regexp {(?n)^\.param first=16 warmup=5 kept=16$} $retried]

# STOPPED RUNS
set log [file join $folder stopped.log]
set handle [open $log w]
puts $handle "doAnalyses: TRAN:  Timestep too small; time = 1.40028e-06, timestep = 1.25e-21: trouble with node \"xadc.xfront.x1.gate\""
close $handle
check stop_found [sine::stopped $log]
set handle [open $log w]
puts $handle "segment_power_mw = 1.0"
close $handle
check clean_run_not_stopped [expr {![sine::stopped $log]}]
check missing_log_not_stopped [expr {![sine::stopped [file join $folder none.log]]}]

# BAD USE
check segments_must_divide [catch {sine::main {5}} message] $message
check segments_positive [catch {sine::main {0}} message] $message
array unset env SIGNOFF_DIR
check needs_run_folder [catch {sine::main {4}} message] $message

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
