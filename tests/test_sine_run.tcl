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

# SETTINGS
check trapezoidal [regexp {(?n)^\.option method=trap$} $text]
check step_limit [regexp {(?n)^tran 0\.5n \$&tstop 0 1n uic$} $text]

# SEGMENT LOGS
set log [file join $folder segment3 run.log]
file mkdir [file dirname $log]
proc log_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
log_text $log "segment_power_mw = 1.0021"
check power_read [expr {[sine::segment_power $log] == 1.0021}]
log_text $log "doAnalyses: TRAN:  Timestep too small; time = 1.40028e-06, timestep = 1.25e-21: trouble with node \"xadc.xfront.x1.gate\"\nsegment_power_mw = 1.0"
check stop_fails [catch {sine::segment_power $log} message] $message
log_text $log "Error: no such vector v(clk)\nsegment_power_mw = 1.0"
check error_fails [catch {sine::segment_power $log} message] $message
log_text $log "segment_power_mw = nan"
check garbled_power_fails [catch {sine::segment_power $log} message] $message
check missing_log_fails [catch {sine::segment_power [file join $folder none.log]} message] $message

# BAD USE
check segments_must_divide [catch {sine::main {5}} message] $message
check segments_positive [catch {sine::main {0}} message] $message
array unset env SIGNOFF_DIR
check needs_run_folder [catch {sine::main {4}} message] $message

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
