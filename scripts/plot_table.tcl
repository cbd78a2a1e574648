# Plot table of INL and DNL

# Write "CODE DNL INL" lines from a linearity::all_codes result
proc write_dnl_inl {result path} {
    set fh [open $path w]
    set code 0
    foreach inl [dict get $result inl] {
        set dnl [expr {$code > 0 ? [lindex [dict get $result dnl] [expr {$code - 1}]] : 0.0}]
        puts $fh "$code $dnl $inl"
        incr code
    }
    close $fh
}
