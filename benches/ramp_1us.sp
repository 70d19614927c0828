* Flaband start-up from a 1 us VDDA ramp
.param t_ramp = 1u
.param t_step = 5n
.include $ROOT/benches/ramp.inc
.end
