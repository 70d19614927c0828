* Flaband READY: the IP with its control logic in d_cosim wakes from EN with a 50 MHz clock, code 8
.param t_release = 3u
.param t_en = 12u
.param t_clock = {t_en}
.param t_end = 28u
.csparam t_en_s = {t_en}
.csparam t_end_s = {t_end}
.csparam half_vddd = {vddd / 2}

.include $ROOT/benches/enable_cosim.inc
.include $ROOT/benches/probes.inc
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + edge} {vddd})

.options method=gear
.control
set num_threads=1
save vref ready core_ok core_en vce_min
tran 5n $&t_end_s 0 50n
let t_final = t_end_s - 1u
meas tran vref_v avg v(vref) from=$&t_final to=$&t_end_s
let vref_error_mv = abs(vref_v - 1.2) * 1e3
echo "vref_error_mv = $&vref_error_mv"

* READY, and how far VREF still is from its final value when it rises
meas tran ready_at when v(ready)=$&half_vddd rise=1
let ready_us = (ready_at - t_en_s) * 1e6
meas tran vref_at_ready find v(vref) at=$&ready_at
let ready_error_mv = abs(vref_at_ready - vref_v) * 1e3
echo "ready_us = $&ready_us"
echo "ready_error_mv = $&ready_error_mv"
meas tran ok_at when v(core_ok)=$&half_vddd rise=1
let core_ok_us = (ok_at - t_en_s) * 1e6
echo "core_ok_us = $&core_ok_us"

* smallest collector-emitter voltage of Q1, Q2 and Q3, settled
meas tran vce_min_v avg v(vce_min) from=$&t_final to=$&t_end_s
echo "vce_min_v = $&vce_min_v"
.endc
.end
