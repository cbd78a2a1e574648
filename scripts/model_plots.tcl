#!/usr/bin/env tclsh
# Datasheet plot of the model's all-code DNL and INL

set runs [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/laocalidac/spec/model"}]
set out [expr {$argc > 1 ? [lindex $argv 1] : "doc"}]
set work [file join build plots]
file mkdir $work $out
source [file join [file dirname [info script]] .. benches linearity.tcl]
source [file join [file dirname [info script]] plot_table.tcl]

# Write each corner's DNL and INL, and the transistors' coarse DNL beside them
set plots {}
foreach corner {tt slow fast} {
    set model [file join $runs $corner model_all_points.txt]
    set transistors [file join $runs $corner transistor_points.txt]
    if {[catch {
        set result [linearity::all_codes [linearity::read_points $model] $model]
        set coarse [linearity::coarse [linearity::read_points $transistors] $transistors]
    } message]} {
        puts stderr "model_plots: $corner: $message"
        exit 1
    }
    write_dnl_inl $result [file join $work model_$corner.txt]
    set fh [open [file join $work coarse_$corner.txt] w]
    dict for {high dnl} $coarse { puts $fh "$high $dnl" }
    close $fh
    puts "model_plots: $corner read"
}

# Draw DNL above INL
set script [open [file join $work model_plots.gp] w]
puts $script "set terminal pngcairo size 760,640 font ',10'
set output '[file join $out dnl_model.png]'
set multiplot layout 2,1
set grid
set xrange \[0:255\]
set key outside right top vertical
set title 'DNL: model over all codes, transistors at the coarse transitions (model bench)'
set ylabel 'DNL (LSB)'
plot '[file join $work model_tt.txt]' using 1:2 with lines lw 1 title 'model tt', \\
     '[file join $work model_slow.txt]' using 1:2 with lines lw 1 title 'model slow', \\
     '[file join $work model_fast.txt]' using 1:2 with lines lw 1 title 'model fast', \\
     '[file join $work coarse_tt.txt]' using 1:2 with points pt 7 ps 0.6 title 'transistors tt', \\
     '[file join $work coarse_slow.txt]' using 1:2 with points pt 5 ps 0.6 title 'transistors slow', \\
     '[file join $work coarse_fast.txt]' using 1:2 with points pt 9 ps 0.6 title 'transistors fast'
set title 'INL of the model over all codes, endpoint (model bench)'
set xlabel 'code'
set ylabel 'INL (LSB)'
plot '[file join $work model_tt.txt]' using 1:3 with lines lw 2 title 'tt', \\
     '[file join $work model_slow.txt]' using 1:3 with lines lw 2 title 'slow', \\
     '[file join $work model_fast.txt]' using 1:3 with lines lw 2 title 'fast'
unset multiplot"
close $script
exec gnuplot [file join $work model_plots.gp]
puts "model_plots: wrote [file join $out dnl_model.png]"
