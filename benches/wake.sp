* Flaband wake: EN after a long power-down, then again after a 200 ns EN-low pulse
.include $ROOT/spice/flaband.spice
.include $ROOT/spice/flaband_ctrl.spice

.param t_release = 3u
.param t_en1 = 30u
.param t_off = 45u
.param t_en2 = {t_off + 200n}
.param t_end = {t_en2 + 15u}
.param period = 20n
.param edge = 200p
.csparam t_en1_s = {t_en1}
.csparam t_off_s = {t_off}
.csparam t_en2_s = {t_en2}
.csparam t_end_s = {t_end}

* supplies settle with EN low
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* reset, enable and code 8 through 1k, the clock from the first EN rise
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + edge} {vddd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en1} 0 {t_en1 + edge} {vddd} {t_off} {vddd} {t_off + edge} 0 {t_en2} 0 {t_en2 + edge} {vddd})
Ren en_src en 1k
Vclk clk_src 0 pulse(0 {vddd} {t_en1} {edge} {edge} {period / 2 - edge} {period})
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
set wr_singlescale
save vref xdut.xip.c1 xdut.xip.xcore.e xdut.xip.c2 xdut.xip.xcore.e2 xdut.xip.xcascode.q3c
tran 5n $&t_end_s 0 20n

* largest and smallest collector-emitter voltage of Q1, Q2 and Q3
let vce1 = v(xdut.xip.c1) - v(xdut.xip.xcore.e)
let vce2 = v(xdut.xip.c2) - v(xdut.xip.xcore.e2)
let vce3 = v(xdut.xip.xcascode.q3c)
let upper = (vce1 + vce2 + abs(vce1 - vce2)) / 2
let vce_max = (upper + vce3 + abs(upper - vce3)) / 2
let lower = (vce1 + vce2 - abs(vce1 - vce2)) / 2
let vce_min = (lower + vce3 - abs(lower - vce3)) / 2
let output = v(vref)
wrdata wake.txt output vce_max vce_min
* each wake's window: its EN rise and the end of its power-up
echo $&t_en1_s $&t_off_s > windows.txt
echo $&t_en2_s $&t_end_s >> windows.txt
.endc
.end
