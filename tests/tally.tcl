# Test tally shared by the test scripts

set passed 0
set failed 0

proc pass {what} {
    incr ::passed
    puts "pass: $what"
}

proc fail {what} {
    incr ::failed
    puts "FAIL: $what"
}
