set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]

set cases [file join $root tests cases flow]
source [file join $root tests harness.tcl]

# KNOWN ANSWERS
expect route_count 3 {flow::route_violations $cases/route.json}
expect setup_known 12.5 {flow::worst_corner_slack $cases/slack.rpt max {slow fast}}
expect hold_negative -0.0375 {flow::worst_corner_slack $cases/slack.rpt min {slow fast}}

# WORST CORNER IN EITHER ORDER
expect setup_slow_worst 2.5 {flow::worst_corner_slack $cases/slack_slow_worst.rpt max {slow fast}}
expect hold_slow_worst 0.05 {flow::worst_corner_slack $cases/slack_slow_worst.rpt min {slow fast}}
expect setup_fast_worst 2.5 {flow::worst_corner_slack $cases/slack_fast_worst.rpt max {slow fast}}
expect hold_fast_worst 0.05 {flow::worst_corner_slack $cases/slack_fast_worst.rpt min {slow fast}}

# BROKEN REPORTS
expect_error route_missing_file {flow::route_violations $cases/absent.json}
expect_error slack_missing_file {flow::worst_corner_slack $cases/absent.rpt max {slow fast}}
expect_error route_missing_count {flow::route_violations $cases/route_no_count.json}
expect_error slack_missing_corner {flow::worst_corner_slack $cases/slack_no_fast.rpt min {slow fast}}
expect_error route_garbled {flow::route_violations $cases/route_garbled.json}
expect_error slack_garbled {flow::worst_corner_slack $cases/slack_garbled.rpt max {slow fast}}

exit [expr {$failures > 0}]
