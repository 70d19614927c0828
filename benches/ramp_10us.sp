* Flaband start-up from a 10 us VDDA ramp
.param t_ramp = 10u
.param t_step = 10n
.include $ROOT/benches/ramp.inc
.end
