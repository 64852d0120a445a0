#!/usr/bin/env tclsh
# Usage: tclsh scripts/fft_plot.tcl SPECTRUM PNG, where SPECTRUM is the bin and dBc table of sndr.tcl.
# The plot leaves out the DC bin, which holds the offset of the codes from mid-scale, and ends at
# bin 32, the Nyquist frequency of the 64-sample record.

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: fft_plot.tcl SPECTRUM PNG"
    }
    lassign $arguments spectrum picture
    if {![file readable $spectrum]} {
        error "cannot read $spectrum"
    }
    set commands [join [list \
        "set terminal pngcairo size 640,400 font ',10'" \
        "set output '$picture'" \
        "set title 'Coherent 64-sample sine, -1 dBFS, 29 cycles, typical corner (schematic)'" \
        "set xlabel 'bin (fs/64)'" \
        "set ylabel 'power (dBc)'" \
        "set xrange \[0:32\]" \
        "set xtics 4" \
        "set yrange \[-90:5\]" \
        "set grid" \
        "plot '$spectrum' using (\$1 < 1 ? NaN : \$1):(-90):(0):((\$2 < -90 ? -90 : \$2) + 90) with vectors nohead lw 3 notitle"] "\n"]
    set handle [open |[list gnuplot] w]
    puts $handle $commands
    close $handle
}

if {[catch {main $argv} message]} {
    puts stderr "fft_plot: $message"
    exit 1
}
