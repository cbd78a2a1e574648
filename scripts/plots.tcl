#!/usr/bin/env tclsh
# Datasheet plots from one whole-DAC run

set run [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/laocalidac.sim.dac/spec/dac/tt"}]
set out [expr {$argc > 1 ? [lindex $argv 1] : "doc"}]
set work [file join build plots]
file mkdir $work $out

# Collect the per-step DNL printed by the measurement
set post [file join $run post.log]
if {![file readable $post]} {
    puts stderr "plots: no $post; run 'make dac' first"
    exit 1
}
set f [open $post]
set text [read $f]
close $f
set dnl [open [file join $work dnl.txt] w]
set count 0
foreach {- low high value} [regexp -all -inline -line {^(?:transition|step) (\d+)->(\d+): dnl ([-+0-9.]+) LSB} $text] {
    puts $dnl "$high $value"
    incr count
}
close $dnl
if {$count != 39} {
    puts stderr "plots: expected 39 steps in $post, found $count"
    exit 1
}

# Draw the step DNL and the 127 to 128 settling
set script [open [file join $work plots.gp] w]
puts $script "set terminal pngcairo size 640,400 font ',10'
set grid
set output '[file join $out dnl_tt.png]'
set title 'DNL of the measured steps, typical corner, extracted array (dac bench)'
set xlabel 'upper code of the step'
set ylabel 'DNL (LSB)'
set yrange \[-0.5:0.5\]
plot '[file join $work dnl.txt]' using 1:2 with impulses lw 2 notitle, '' using 1:2 with points pt 7 notitle
set output '[file join $out settle_tt.png]'
set title 'Output current, code 127 to 128, typical corner, extracted array (dac bench)'
set xlabel 'time after the clock edge (ns)'
set ylabel 'sunk current (uA)'
set yrange \[*:*\]
first = system(\"head -1 [file join $run dac_settle.txt] | awk '{print \$1}'\")
plot '[file join $run dac_settle.txt]' using ((\$1 - first) * 1e9):(\$2 * 1e6) with lines lw 2 notitle"
close $script
exec gnuplot [file join $work plots.gp]
puts "wrote [file join $out dnl_tt.png] and [file join $out settle_tt.png]"
