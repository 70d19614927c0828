* Flaband start-up from a 100 us VDDA ramp
.param t_ramp = 100u
.param t_step = 20n
.include $ROOT/benches/ramp.inc
.end
