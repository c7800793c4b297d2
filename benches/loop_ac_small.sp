loop_ac_small: common-gate bias loop broken at INN, one column's gate line behind the filter
.include $ROOT/spice/loop.spice
.csparam line_share = {1/256}
.include $ROOT/benches/loop_break.spice
.end
