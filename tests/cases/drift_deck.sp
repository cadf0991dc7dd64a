Drift case deck
.param clock_delay=1u clock_cycles=3 vdd=1.2
.include $ROOT/benches/clock.spice
.end
