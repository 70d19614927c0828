* Flaband start-up from a 1 ms VDDA ramp
.param t_ramp = 1m
.param t_step = 100n
.include $ROOT/benches/ramp.inc
.end
