* Flaband supply ramp with EN high and no clock, code 8, every node at zero
.include $ROOT/spice/flaband.spice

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

.control
set num_threads=1
set wr_singlescale
save vref core_ok xdut.xip.c1 xdut.xip.xcore.e xdut.xip.c2 xdut.xip.xcore.e2 xdut.xip.xcascode.q3c
tran $&step_s $&t_end_s 0 $&step_s

* largest and smallest collector-emitter voltage of Q1, Q2 and Q3
let vce1 = v(xdut.xip.c1) - v(xdut.xip.xcore.e)
let vce2 = v(xdut.xip.c2) - v(xdut.xip.xcore.e2)
let vce3 = v(xdut.xip.xcascode.q3c)
let upper = (vce1 + vce2 + abs(vce1 - vce2)) / 2
let vce_max = (upper + vce3 + abs(upper - vce3)) / 2
let lower = (vce1 + vce2 - abs(vce1 - vce2)) / 2
let vce_min = (lower + vce3 - abs(lower - vce3)) / 2
let output = v(vref)
let ok = v(core_ok)
wrdata ramp.txt output vce_max vce_min ok
echo $&t_ramp_s > start.txt
.endc
