#!/usr/bin/env tclsh
# Datasheet plot of the transistors' all-code ramp

set runs [expr {$argc > 0 ? [lindex $argv 0] : "build/ramp/spec/ramp"}]
set out [expr {$argc > 1 ? [lindex $argv 1] : "doc"}]
set work [file join build plots]
file mkdir $work $out
source [file join [file dirname [info script]] .. benches linearity.tcl]
source [file join [file dirname [info script]] plot_table.tcl]

# Write each corner's DNL and INL
foreach corner {tt slow fast} {
    set points [file join $runs $corner ramp_points.txt]
    if {[catch {set result [linearity::all_codes [linearity::read_points $points] $points]} message]} {
        puts stderr "ramp_plots: $corner: $message"
        exit 1
    }
    write_dnl_inl $result [file join $work ramp_$corner.txt]
    puts "ramp_plots: $corner read"
}

# Draw DNL above INL
set script [open [file join $work ramp_plots.gp] w]
puts $script "set terminal pngcairo size 760,640 font ',10'
set output '[file join $out ramp_dnl.png]'
set multiplot layout 2,1
set grid
set xrange \[0:255\]
set key outside right top vertical
set title 'DNL of every step, transistors, slew-1 ramp (ramp bench, nominal devices)'
set ylabel 'DNL (LSB)'
plot '[file join $work ramp_tt.txt]' using 1:2 with lines lw 1 title 'tt', \\
     '[file join $work ramp_slow.txt]' using 1:2 with lines lw 1 title 'slow', \\
     '[file join $work ramp_fast.txt]' using 1:2 with lines lw 1 title 'fast'
set title 'INL, endpoint, same ramp'
set xlabel 'code'
set ylabel 'INL (LSB)'
plot '[file join $work ramp_tt.txt]' using 1:3 with lines lw 2 title 'tt', \\
     '[file join $work ramp_slow.txt]' using 1:3 with lines lw 2 title 'slow', \\
     '[file join $work ramp_fast.txt]' using 1:3 with lines lw 2 title 'fast'
unset multiplot"
close $script
exec gnuplot [file join $work ramp_plots.gp]
puts "ramp_plots: wrote [file join $out ramp_dnl.png]"
