loop_ac: common-gate bias loop broken at INN, the array's gate line behind the filter
.include $ROOT/spice/loop.spice
.csparam line_share = 1
.include $ROOT/benches/loop_break.spice
.end
