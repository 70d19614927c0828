* Flaband top: the IP and its control logic wake from EN with a 50 MHz clock, code 8
.include $ROOT/spice/flaband.spice
.include $ROOT/spice/flaband_ctrl.spice

.param t_release = 3u
.param t_en = 12u
.param t_end = 28u
.param period = 20n
.param edge = 200p
.csparam t_en_s = {t_en}
.csparam t_end_s = {t_end}
.csparam half_vddd = {vddd / 2}

* supplies settle with EN low
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* reset, enable and code 8 through 1k, the clock only from the EN rise
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + edge} {vddd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + edge} {vddd})
Ren en_src en 1k
Vclk clk_src 0 pulse(0 {vddd} {t_en} {edge} {edge} {period / 2 - edge} {period})
Rclk clk_src clk 1k
Vt3 t3_src 0 pwl(0 0 1u {vddd})
Rt3 t3_src trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xlogic vddd 0 clk rst_n en trim3 trim2 trim1 trim0 core_ok
+ core_en trimq3 trimq2 trimq1 trimq0 ready flaband_ctrl_cosim
Xdut vdda vddd 0 vref core_en trimq3 trimq2 trimq1 trimq0 core_ok flaband

* loads
Cload vref 0 5p
Cready ready 0 20f

.control
set num_threads=1
save vref ready core_ok core_en xdut.xip.c1 xdut.xip.xcore.e xdut.xip.c2 xdut.xip.xcore.e2 xdut.xip.xcascode.q3c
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
let vce1 = v(xdut.xip.c1) - v(xdut.xip.xcore.e)
let vce2 = v(xdut.xip.c2) - v(xdut.xip.xcore.e2)
meas tran vce_q1 avg vce1 from=$&t_final to=$&t_end_s
meas tran vce_q2 avg vce2 from=$&t_final to=$&t_end_s
meas tran vce_q3 avg v(xdut.xip.xcascode.q3c) from=$&t_final to=$&t_end_s
let vce_min_v = vce_q1
if vce_q2 < vce_min_v
 let vce_min_v = vce_q2
end
if vce_q3 < vce_min_v
 let vce_min_v = vce_q3
end
echo "vce_min_v = $&vce_min_v"
.endc
.end
