set failures 0

proc expect {name expected script} {
    global failures
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error '$result'"
        incr failures
    } elseif {$result != $expected} {
        puts "FAIL $name: got $result, expected $expected"
        incr failures
    } else {
        puts "pass $name"
    }
}

proc expect_error {name script} {
    global failures
    if {[catch {uplevel 1 $script} result]} {
        puts "pass $name ($result)"
    } else {
        puts "FAIL $name: read $result instead of failing"
        incr failures
    }
}

proc check {name condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass $name"
    } else {
        puts "FAIL $name"
        incr failures
    }
}
