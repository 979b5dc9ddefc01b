# Small test harness: cases print a line only when they fail

namespace eval harness {
    variable passed 0
    variable failed 0
    variable failures {}
}

proc harness::pass {} {
    variable passed
    incr passed
}

proc harness::fail {name message} {
    variable failed
    variable failures
    incr failed
    lappend failures $name
    puts "FAIL $name: $message"
}

# The case passes when body returns expected
proc check {name body expected} {
    if {[catch {uplevel 1 $body} result]} {
        harness::fail $name "raised: $result"
    } elseif {$result ne $expected} {
        harness::fail $name "got '$result', expected '$expected'"
    } else {
        harness::pass
    }
}

# The case passes when body raises an error that matches pattern
proc refuses {name body pattern} {
    if {![catch {uplevel 1 $body} result]} {
        harness::fail $name "was accepted, returned '$result'"
    } elseif {![string match $pattern $result]} {
        harness::fail $name "refused with '$result', expected '$pattern'"
    } else {
        harness::pass
    }
}

proc harness::report {label} {
    variable passed
    variable failed
    puts "$label [expr {$passed + $failed}] cases, $passed passing, $failed failing"
    return [list $passed $failed]
}
