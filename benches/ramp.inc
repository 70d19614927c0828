* Flaband supply ramp with EN high and no clock, code 8, every node at zero
.include $ROOT/spice/flaband.spice
.include $ROOT/benches/probes.inc

.param t_end = {t_ramp + 15u}
.csparam t_ramp_s = {t_ramp}
.csparam t_end_s = {t_end}
.csparam step_s = {t_step}

Vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
Vddd vddd 0 {vddd}
Ren vddd en 1k
Rt3 vddd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cload vref 0 5p
Cok core_ok 0 5f

* Trapezoidal integration stopped a 1 us ramp at ff, -40 C and 3.6 V.
.options method=gear
.control
set num_threads=1
set wr_singlescale
* 15 digits: at nine, two close time points near a breakpoint can print as one
set numdgt=15
save vref core_ok vdda vddd vce_max vce_min kick mg_over run
tran $&step_s $&t_end_s 0 $&step_s
wrdata ramp.txt v(vref) v(vce_max) v(vce_min) v(core_ok) v(vdda) v(vddd) v(kick) v(mg_over) v(run)
echo $&t_ramp_s > start.txt
.endc
